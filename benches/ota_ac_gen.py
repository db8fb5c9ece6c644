# Writes benches/ota1_ac.sp, benches/ota2_ac.sp and benches/model_ota.sp: python3 benches/ota_ac_gen.py ota1 ota2 model
import sys

U1 = "W=8.4 L=8.4"
U2 = "W=3.39 L=3.39"
NSW = lambda w: f"W={w:g} L=0.15 ad={0.29*w:.3g} as={0.29*w:.3g} pd={2*w+0.58:.3g} ps={2*w+0.58:.3g}"
PSW = NSW

def caps(prefix, count, top, bottom, unit):
    return [f"x{prefix}{k} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 {unit}" for k in range(1, count + 1)]

def net1():
    p2 = [".subckt net1_p2 vgp vgn outp outn vrefp vrefn vcmi vdd vss", ""]
    p2 += ["* CS1 ON THE VIRTUAL GROUND, DAC AT +1"]
    for s, o, ref, sw in (("p", "n", "vrefp", "p"), ("n", "p", "vrefn", "n")):
        p2.append(f"xvirtual{s} top{s} vdd vg{s} vss sky130_fd_pr__nfet_01v8 {NSW(5.5)}")
        p2.append(f"xsample{s} top{s} vss vcmi vss sky130_fd_pr__nfet_01v8 {NSW(2)}")
        p2 += caps(f"cs{s}", 4, f"top{s}", f"plate{s}", U1)
        on_p, on_n = ("vss", "vss") if s == "p" else ("vdd", "vdd")
        p2.append(f"xrefp{s} plate{s} {on_p} vrefp vdd sky130_fd_pr__pfet_01v8 {PSW(11)}")
        p2.append(f"xrefn{s} plate{s} {on_n} vrefn vss sky130_fd_pr__nfet_01v8 {NSW(4)}")
        p2.append(f"xinput{s} vcm_in plate{s} vss vdd vdd vss bootstrap wsw=6")
    p2 += ["", "* CI1"]
    p2 += caps("cip", 16, "vgp", "outn", U1)
    p2 += caps("cin", 16, "vgn", "outp", U1)
    p2 += ["", "* STAGE-2 SAMPLING SWITCHES, OPEN"]
    for s in "pn":
        p2.append(f"xsample2a{s} out{s} s2a{s} vss vdd vdd vss bootstrap wsw=2")
        p2.append(f"xsample2b{s} out{s} s2b{s} vss vdd vdd vss bootstrap wsw=2")
        p2.append(f"xreturn2a{s} s2a{s} vss vrefp vdd sky130_fd_pr__pfet_01v8 {PSW(2)}")
        p2.append(f"xreturn2b{s} s2b{s} vdd vrefn vss sky130_fd_pr__nfet_01v8 {NSW(1)}")
    p2 += ["", "* COMPARATOR, PRECHARGED", "xcompare outp outn vss q qb vdd vss comparator", "",
           "* WIRING",
           "cwoutp outp vss 140f $ bottom plate of Ci1 and the route to stage 2", "cwoutn outn vss 140f",
           "cwvgp vgp vss 15f", "cwvgn vgn vss 15f", "cwplatep platep vss 40f", "cwplaten platen vss 40f",
           "cwtopp topp vss 10f", "cwtopn topn vss 10f",
           "vvcmin vcm_in vss 0.9", ".ends net1_p2"]

    p1 = [".subckt net1_p1 vgp vgn outp outn vrefp vrefn vcmi vdd vss", ""]
    p1 += ["* CS1 SAMPLING, BEHIND THE OPEN VIRTUAL-GROUND SWITCH"]
    for s in "pn":
        p1.append(f"xvirtual{s} top{s} vss vg{s} vss sky130_fd_pr__nfet_01v8 {NSW(5.5)}")
        p1.append(f"xsample{s} top{s} vdd vcmi vss sky130_fd_pr__nfet_01v8 {NSW(2)}")
    p1 += ["", "* CI1"]
    p1 += caps("cip", 16, "vgp", "outn", U1)
    p1 += caps("cin", 16, "vgn", "outp", U1)
    p1 += ["", "* STAGE-2 SAMPLING CS2, 8 UNITS A SIDE"]
    for s in "pn":
        for h in "ab":
            p1.append(f"xsample2{h}{s} out{s} s2{h}{s} vdd vss vdd vss bootstrap wsw=2")
            p1 += caps(f"cs2{h}{s}", 4, f"t2{s}", f"s2{h}{s}", U2)
        p1.append(f"xtop2{s} t2{s} vdd vcmi vss sky130_fd_pr__nfet_01v8 {NSW(1)}")
    p1 += ["", "* COMPARATOR, PRECHARGED", "xcompare outp outn vss q qb vdd vss comparator", "",
           "* WIRING",
           "cwoutp outp vss 140f", "cwoutn outn vss 140f",
           "cwvgp vgp vss 15f", "cwvgn vgn vss 15f",
           "cws2ap s2ap vss 8f", "cws2bp s2bp vss 8f", "cws2an s2an vss 8f", "cws2bn s2bn vss 8f",
           "cwt2p t2p vss 8f", "cwt2n t2n vss 8f", ".ends net1_p1"]
    boots_p1 = ["xsample2ap", "xsample2bp", "xsample2an", "xsample2bn"]
    return p2, p1, boots_p1

def net2():
    p2 = [".subckt net2_p2 vgp vgn outp outn vrefp vrefn vcmi vdd vss", ""]
    p2 += ["* CS2, CD2 AND CR2 ON THE VIRTUAL GROUND"]
    for s in "pn":
        p2.append(f"xvirtual{s} t2{s} vdd vg{s} vss sky130_fd_pr__nfet_01v8 {NSW(1.5)}")
        p2.append(f"xsample{s} t2{s} vss vcmi vss sky130_fd_pr__nfet_01v8 {NSW(1)}")
        for name, count in (("s", 4), ("d", 1), ("r", 2)):
            p2 += caps(f"c{name}a{s}", count, f"t2{s}", f"{name}a{s}", U2)
            p2 += caps(f"c{name}b{s}", count, f"t2{s}", f"{name}b{s}", U2)
            p2.append(f"xret{name}a{s} {name}a{s} vss vrefp vdd sky130_fd_pr__pfet_01v8 {PSW(2)}")
            p2.append(f"xret{name}b{s} {name}b{s} vdd vrefn vss sky130_fd_pr__nfet_01v8 {NSW(1)}")
    p2 += ["", "* CI2"]
    p2 += caps("cip", 16, "vgp", "outn", U2)
    p2 += caps("cin", 16, "vgn", "outp", U2)
    p2 += ["", "* COMPARATOR, PRECHARGED", "xcompare outp outn vss q qb vdd vss comparator", "",
           "* WIRING",
           "cwoutp outp vss 30f $ bottom plate of Ci2 and wiring", "cwoutn outn vss 30f",
           "cwvgp vgp vss 8f", "cwvgn vgn vss 8f", "cwt2p t2p vss 8f", "cwt2n t2n vss 8f"]
    for s_ in "pn":
        for h in "ab":
            p2 += [f"cws{h}{s_} s{h}{s_} vss 8f", f"cwd{h}{s_} d{h}{s_} vss 3f", f"cwr{h}{s_} r{h}{s_} vss 4f"]
    p2 += [".ends net2_p2"]
    p1 = [".subckt net2_p1 vgp vgn outp outn vrefp vrefn vcmi vdd vss", ""]
    p1 += ["* INPUT CAPACITORS BEHIND THE OPEN VIRTUAL-GROUND SWITCH"]
    for s in "pn":
        p1.append(f"xvirtual{s} t2{s} vss vg{s} vss sky130_fd_pr__nfet_01v8 {NSW(1.5)}")
        p1.append(f"xsample{s} t2{s} vdd vcmi vss sky130_fd_pr__nfet_01v8 {NSW(1)}")
    p1 += ["", "* CI2"]
    p1 += caps("cip", 16, "vgp", "outn", U2)
    p1 += caps("cin", 16, "vgn", "outp", U2)
    p1 += ["", "* COMPARATOR, PRECHARGED", "xcompare outp outn vss q qb vdd vss comparator", "",
           "* WIRING",
           "cwoutp outp vss 30f", "cwoutn outn vss 30f",
           "cwvgp vgp vss 8f", "cwvgn vgn vss 8f", ".ends net2_p1"]
    return p2, p1, []

PHASES = {"2": "0 vdd vdd 0", "1": "vdd 0 0 vdd"}   # p1 p1b p2 p2b
CMFB_BOOTS = ["xshareoutpa", "xshareoutpb", "xshareoutna", "xshareoutnb"]
# OTA1 is drawn, so its bootstraps are bootstrap_core instances with their inner nets named in the cell.
CMFB_TOPS = {"xshareoutpa": "sharepa_top", "xshareoutpb": "sharepb_top", "xshareoutna": "sharena_top", "xshareoutnb": "sharenb_top"}
# LVS keeps wire loads out of the drawn OTA1, so its decks add those of the extracted CMFB block
# (signoff extract of integ1), in fF to ground. OTA2 carries its own in ota2.sp.
OTA1_LOADS = {"refr": 25, "rpa": 18, "rpb": 22, "rna": 19, "rnb": 22}
OTA1_CTL_LOAD = 54

def setup(cell, tag, phase, method, boots_net):
    n = lambda base: f"{base}_{tag}"
    ph = PHASES[phase]
    L = [f"* P{phase}, {'VOLTAGE' if method == 'v' else 'CURRENT'} INJECTION",
         f"rrefp_{tag} refp_source {n('vrefp')} 50", f"rrefn_{tag} refn_source {n('vrefn')} 50",
         f"rcm_{tag} cm_source {n('vcm')} 50",
         f"iref_{tag} bias_supply {n('ibias')} 10u",
         f"xbias_{tag} {n('ibias')} 0 {n('vbp')} {n('vbpc')} {n('vbnc')} {n('vbn')} {n('vcmi')} vdd 0 bias",
         f"xamp_{tag} {n('gp')} {n('gn')} {n('outp')} {n('outn')} {n('ctlb')} {n('vcm')} {n('vcmi')} 0 vdd 0 vdd {n('vbp')} {n('vbpc')} {n('vbnc')} {n('vbn')} vdd 0 {cell}_amp",
         f"xcmfb_{tag} {n('outp')} {n('outn')} {n('ctla')} {n('vcm')} {n('vrefp')} {n('vrefn')} {ph} 0 {n('vbp')} vdd 0 {cell}_cmfb",
         f"xnet_{tag} {n('vgp')} {n('vgn')} {n('outp')} {n('outn')} {n('vrefp')} {n('vrefn')} {n('vcmi')} vdd 0 {netname(cell)}_p{phase}"]
    if cell == "ota1":
        L += [f"cw{node}_{tag} xcmfb_{tag}.{node} 0 {load}f" for node, load in OTA1_LOADS.items()]
        L += [f"cwctl_{tag} {n('ctla')} 0 {OTA1_CTL_LOAD}f"]
    if method == "v":
        L += [f"vinjp_{tag} {n('gp')} {n('vgp')} dc 0 ac 0.5",
              f"vinjn_{tag} {n('gn')} {n('vgn')} dc 0 ac 0.5 180",
              f"vinjc_{tag} {n('ctlb')} {n('ctla')} dc 0 ac 0"]
    else:
        L += [f"vdrvp_{tag} {n('xp')} {n('vgp')} 0", f"vloadp_{tag} {n('xp')} {n('gp')} 0",
              f"vdrvn_{tag} {n('xn')} {n('vgn')} 0", f"vloadn_{tag} {n('xn')} {n('gn')} 0",
              f"vdrvc_{tag} {n('xc')} {n('ctla')} 0", f"vloadc_{tag} {n('xc')} {n('ctlb')} 0",
              f"iinjp_{tag} 0 {n('xp')} dc 0 ac 0.5",
              f"iinjn_{tag} 0 {n('xn')} dc 0 ac 0.5 180",
              f"iinjc_{tag} 0 {n('xc')} dc 0 ac 0"]
    L += [f"lvgp_{tag} {n('vgp')} {n('vcmi')} 1G",
          f"lvgn_{tag} {n('vgn')} {n('vcmi')} 1G",
          f"bhold_{tag} {n('hold')} 0 v=0.5*(v({n('outp')})+v({n('outn')}))-v({n('vcm')})+v({n('vbp')})",
          f"lhold_{tag} {n('ctla')} {n('hold')} 1G"]
    if phase == "1":
        for b in CMFB_BOOTS:
            top = CMFB_TOPS[b] if cell == "ota1" else f"{b}.top"
            L.append(f"lboost_{b[1:]}_{tag} xcmfb_{tag}.{top} boost 1G")
        for b in boots_net:
            L.append(f"lboost_{b[1:]}_{tag} xnet_{tag}.{b}.top boost 1G")
    return L

def netname(cell):
    return "net1" if cell == "ota1" else "net2"

def deck(cell):
    p2, p1, boots = net1() if cell == "ota1" else net2()
    L = [f"{cell} loop gains in p1 and p2, switches frozen",
         "* Written by benches/ota_ac_gen.py; change the generator, not this deck.", "", "* SUPPLY, REFERENCES AND BIAS SUPPLY",
         "vdd vdd 0 {vdd}",
         "vrefp_source refp_source 0 1.4",
         "vrefn_source refn_source 0 0.4",
         "vcm_source cm_source 0 0.9",
         "vbias_supply bias_supply 0 1.8",
         "vboost boost 0 {0.9 + 0.9*vdd} $ held level of the boost capacitors frozen on", "",
         "* Each setup has its own 50 ohm feeds, so that no AC current passes from one setup to another.",
         "* Held levels (Ci, the control node, the boost capacitors) are fed through 1 GH inductors. A 1 Tohm",
         "* resistor let about 1 pA of gate and junction leakage move the virtual grounds by 0.4 V, while the",
         "* inductor is a short at DC and open from the 100 Hz start of the sweep.", "",
         "* FEEDBACK NETWORKS"] + p2 + [""] + p1 + [""]
    # the cell itself, p2, for the operating point
    L += ["* THE CELL IN P2, OPERATING POINT",
          "rrefp_op refp_source vrefp_op 50", "rrefn_op refn_source vrefn_op 50", "rcm_op cm_source vcm_op 50",
          "iref_op bias_supply ibias_op 10u",
          "xbias_op ibias_op 0 vbp_op vbpc_op vbnc_op vbn_op vcmi_op vdd 0 bias",
          "vsupply_op vdd vdd_op 0",
          f"xdut vgp_op vgn_op outp_op outn_op vcm_op vcmi_op vrefp_op vrefn_op {PHASES['2'].replace('vdd', 'vdd_op')} 0 vbp_op vbpc_op vbnc_op vbn_op vdd_op 0 {cell}",
          f"xnet_op vgp_op vgn_op outp_op outn_op vrefp_op vrefn_op vcmi_op vdd 0 {netname(cell)}_p2",
          "lvgp_op vgp_op vcmi_op 1G", "lvgn_op vgn_op vcmi_op 1G",
          "bhold_op hold_op 0 v=0.5*(v(outp_op)+v(outn_op))-v(vcm_op)+v(vbp_op)",
          "lhold_op xdut.ctl hold_op 1G", ""]
    for phase in "21":
        for method in "vi":
            L += setup(cell, f"{method}{phase}", phase, method, boots) + [""]
    L += ["* Five setups in one matrix need more Newton steps than the default to find the operating point.",
          ".option itl1=500", "", ".control", "set num_threads=1", "op",
          "let cm_out_v = 0.5*(v(outp_op)+v(outn_op))",
          "echo cm_out_v = $&cm_out_v",
          "let ota_ua = i(vsupply_op)*1e6",
          "echo supply current of the cell $&ota_ua uA",
          "",
          "* DIFFERENTIAL LOOP",
          "* Middlebrook: Tv from the voltage-injection setups, Ti from the current-injection ones,",
          "* T = (Tv*Ti - 1)/(Tv + Ti + 2), exact on both sides of a break between two capacitive nodes.",
          "ac dec 40 100 1G"]
    for ph in "21":
        L += [f"let a{ph} = (v(outp_v{ph})-v(outn_v{ph}))/(v(gp_v{ph})-v(gn_v{ph}))",
              f"let tv{ph} = -(v(vgp_v{ph})-v(vgn_v{ph}))/(v(gp_v{ph})-v(gn_v{ph}))",
              f"let ti{ph} = (i(vdrvp_i{ph})-i(vdrvn_i{ph}))/(i(vloadp_i{ph})-i(vloadn_i{ph}))",
              f"let t{ph} = (tv{ph}*ti{ph}-1)/(tv{ph}+ti{ph}+2)",
              f"let tdb{ph} = db(t{ph})",
              f"let tph{ph} = 180/pi*cph(t{ph})",
              f"let adb{ph} = db(a{ph})",
              f"meas ac dm_loop{ph} when tdb{ph}=0 fall=1",
              f"meas ac dm_phase{ph} find tph{ph} at=dm_loop{ph}",
              f"meas ac dm_gain{ph} find adb{ph} at=100",
              f"meas ac dm_unity{ph} when adb{ph}=0 fall=1"]
    L += ["let pm1 = 180+dm_phase1", "let pm2 = 180+dm_phase2",
          "let pm_deg = min(pm1, pm2)", "let gain_db = min(dm_gain1, dm_gain2)",
          "let ugf_mhz = dm_unity2/1e6",
          "let loop2_mhz = dm_loop2/1e6", "let loop1_mhz = dm_loop1/1e6",
          "echo p2 differential margin $&pm2 deg at $&loop2_mhz MHz, p1 $&pm1 deg at $&loop1_mhz MHz",
          "echo gain_db = $&gain_db", "echo pm_deg = $&pm_deg", "echo ugf_mhz = $&ugf_mhz", "",
          "* COMMON-MODE LOOP"]
    for t in ("v2", "v1"):
        L += [f"alter vinjp_{t} acmag=0", f"alter vinjn_{t} acmag=0", f"alter vinjc_{t} acmag=1"]
    for t in ("i2", "i1"):
        L += [f"alter iinjp_{t} acmag=0", f"alter iinjn_{t} acmag=0", f"alter iinjc_{t} acmag=1"]
    L += ["ac dec 40 100 1G"]
    for ph in "21":
        L += [f"let tv{ph} = -v(ctla_v{ph})/v(ctlb_v{ph})",
              f"let ti{ph} = i(vdrvc_i{ph})/i(vloadc_i{ph})",
              f"let t{ph} = (tv{ph}*ti{ph}-1)/(tv{ph}+ti{ph}+2)",
              f"let tdb{ph} = db(t{ph})",
              f"let tph{ph} = 180/pi*cph(t{ph})",
              f"meas ac cm_loop{ph} when tdb{ph}=0 fall=1",
              f"meas ac cm_phase{ph} find tph{ph} at=cm_loop{ph}"]
    L += ["let cm1 = 180+cm_phase1", "let cm2 = 180+cm_phase2",
          "let cm_pm_deg = min(cm1, cm2)",
          "let loop2_mhz = cm_loop2/1e6", "let loop1_mhz = cm_loop1/1e6",
          "echo p2 common-mode margin $&cm2 deg at $&loop2_mhz MHz, p1 $&cm1 deg at $&loop1_mhz MHz",
          "echo cm_pm_deg = $&cm_pm_deg",
          ".endc", ".end"]
    return "\n".join(L) + "\n"

def model_setup(cell):
    n = lambda base: f"{base}_{cell}"
    return [f"* {cell.upper()}",
            f"rrefp_{cell} refp_source {n('vrefp')} 50", f"rrefn_{cell} refn_source {n('vrefn')} 50",
            f"rcm_{cell} cm_source {n('vcm')} 50",
            f"iref_{cell} bias_supply {n('ibias')} 10u",
            f"xbias_{cell} {n('ibias')} 0 {n('vbp')} {n('vbpc')} {n('vbnc')} {n('vbn')} {n('vcmi')} vdd 0 bias",
            f"x{cell} {n('gp')} {n('gn')} {n('outp')} {n('outn')} {n('vcm')} {n('vcmi')} {n('vrefp')} {n('vrefn')} {PHASES['2']} 0 {n('vbp')} {n('vbpc')} {n('vbnc')} {n('vbn')} vdd 0 {cell}",
            f"xnet_{cell} {n('vgp')} {n('vgn')} {n('outp')} {n('outn')} {n('vrefp')} {n('vrefn')} {n('vcmi')} vdd 0 {netname(cell)}_p2",
            "",
            f"* {cell.upper()} LOOP BREAK",
            f"vdrvp_{cell} {n('xp')} {n('vgp')} 0", f"vinjp_{cell} {n('yp')} {n('xp')} dc 0 ac 0.5", f"vloadp_{cell} {n('yp')} {n('gp')} 0",
            f"vdrvn_{cell} {n('xn')} {n('vgn')} 0", f"vinjn_{cell} {n('yn')} {n('xn')} dc 0 ac 0.5 180", f"vloadn_{cell} {n('yn')} {n('gn')} 0",
            f"iinjp_{cell} 0 {n('xp')} dc 0 ac 0",
            f"iinjn_{cell} 0 {n('xn')} dc 0 ac 0 180",
            "",
            f"* {cell.upper()} HELD LEVELS",
            f"bheldp_{cell} {n('heldp')} 0 v=v({n('vcmi')})-0.5*(v({n('outp')})-v({n('outn')}))",
            f"bheldn_{cell} {n('heldn')} 0 v=v({n('vcmi')})+0.5*(v({n('outp')})-v({n('outn')}))",
            f"lvgp_{cell} {n('vgp')} {n('heldp')} 1G",
            f"lvgn_{cell} {n('vgn')} {n('heldn')} 1G",
            f"bhold_{cell} {n('hold')} 0 v=0.5*(v({n('outp')})+v({n('outn')}))-v({n('vcm')})+v({n('vbp')})",
            f"lhold_{cell} x{cell}.ctl {n('hold')} 1G"]

def model_deck():
    L = ["model_ota: OTA1 and OTA2 loop gains in p2 and OTA1 noise, switches frozen, for the behavioural model",
         "* Written by benches/ota_ac_gen.py; change the generator, not this deck.", "", "* SUPPLY, REFERENCES AND BIAS SUPPLY",
         "vdd vdd 0 {vdd}",
         "vrefp_source refp_source 0 1.4",
         "vrefn_source refn_source 0 0.4",
         "vcm_source cm_source 0 0.9",
         "vbias_supply bias_supply 0 1.8", "",
         "* Each OTA is a whole cell in p2 with its own bias network and 50 ohm feeds, as in the loop-gain decks.",
         "* Both injections sit at one break of one instance, so that a mismatch sample measures a single OTA.",
         "* The virtual grounds are held at vcmi less half the differential output, as in the offset deck, and not",
         "* at vcmi. A mismatch offset then leaves the output near its common mode. Held at vcmi, OTA2 went to a",
         "* rail and lost 40 dB of gain. Against the Ci feedback this hold cancels at 3 Hz, below the sweeps.", "",
         "* FEEDBACK NETWORKS"]
    L += net1()[0] + [""] + net2()[0] + [""]
    for cell in ("ota1", "ota2"):
        L += model_setup(cell) + [""]
    L += [".option itl1=500", "", ".control", "set num_threads=1", "",
          "* DIFFERENTIAL LOOP",
          "* Middlebrook: Tv and the gain from the voltage-injection sweep, Ti from the current-injection one.",
          "ac dec 40 100 1G",
          "set voltage_plot = $curplot"]
    for cell in ("ota1", "ota2"):
        L += [f"let gain_{cell} = db((v(outp_{cell})-v(outn_{cell}))/(v(gp_{cell})-v(gn_{cell})))",
              f"let tv_{cell} = -(v(vgp_{cell})-v(vgn_{cell}))/(v(gp_{cell})-v(gn_{cell}))",
              f"let tv_db_{cell} = db(tv_{cell})",
              f"let tv_phase_{cell} = 180/pi*cph(tv_{cell})",
              f"meas ac gain_at_100_{cell} find gain_{cell} at=100",
              f"meas ac tv_crossover_{cell} when tv_db_{cell}=0 fall=1",
              f"meas ac tv_crossover_phase_{cell} find tv_phase_{cell} at=tv_crossover_{cell}"]
    for cell in ("ota1", "ota2"):
        L += [f"alter vinjp_{cell} acmag=0", f"alter vinjn_{cell} acmag=0",
              f"alter iinjp_{cell} acmag=0.5", f"alter iinjn_{cell} acmag=0.5"]
    L += ["ac dec 40 100 1G"]
    for cell in ("ota1", "ota2"):
        L += [f"let ti_{cell} = (i(vdrvp_{cell})-i(vdrvn_{cell}))/(i(vloadp_{cell})-i(vloadn_{cell}))",
              f"let tv_{cell} = {{$voltage_plot}}.tv_{cell}",
              f"let loop_{cell} = (tv_{cell}*ti_{cell}-1)/(tv_{cell}+ti_{cell}+2)",
              f"let loop_db_{cell} = db(loop_{cell})",
              f"let loop_phase_{cell} = 180/pi*cph(loop_{cell})",
              f"meas ac crossover_{cell} when loop_db_{cell}=0 fall=1",
              f"meas ac crossover_phase_{cell} find loop_phase_{cell} at=crossover_{cell}",
              f"let {cell}_gain_db = {{$voltage_plot}}.gain_at_100_{cell}",
              f"let {cell}_loop_mhz = crossover_{cell}/1e6",
              f"let {cell}_pm_deg = 180+crossover_phase_{cell}",
              f"let tv_mhz = {{$voltage_plot}}.tv_crossover_{cell}/1e6",
              f"let tv_pm = 180+{{$voltage_plot}}.tv_crossover_phase_{cell}",
              f"echo voltage injection alone gives {cell} $&tv_mhz MHz and $&tv_pm deg",
              f"echo {cell}_gain_db = $&{cell}_gain_db",
              f"echo {cell}_loop_mhz = $&{cell}_loop_mhz",
              f"echo {cell}_pm_deg = $&{cell}_pm_deg"]
    L += ["",
          "* OTA1 NOISE",
          "* The input source sits in series with the OTA input inside the p2 loop, so inoise is the noise of the",
          "* OTA and its bias network referred to its own input. S(f) = W + K/f is fitted at 1 kHz, inside the",
          "* 10 kHz band where the flicker matters, and at 1 MHz, where the flicker has fallen away and the loop",
          "* gain is still above 30 dB.",
          "noise v(outp_ota1, outn_ota1) vinjp_ota1 dec 10 10 1G",
          "set total_plot = $curplot",
          "setplot previous",
          "let low_point = abs(frequency/1e3 - 1) lt 1e-6",
          "let high_point = abs(frequency/1e6 - 1) lt 1e-6",
          "let check_point = abs(frequency/1e4 - 1) lt 1e-6",
          "let low_density = mean(low_point*inoise_spectrum^2)/mean(low_point)",
          "let high_density = mean(high_point*inoise_spectrum^2)/mean(high_point)",
          "let check_nv = sqrt(mean(check_point*inoise_spectrum^2)/mean(check_point))*1e9",
          "let flicker = (low_density - high_density)/(1/1e3 - 1/1e6)",
          "let white = high_density - flicker/1e6",
          "let fitted_nv = sqrt(white + flicker/1e4)*1e9",
          "echo input-referred $&check_nv nV/sqrt(Hz) at 10 kHz against $&fitted_nv from the fit",
          "* A device with negative thermal noise leaves the figures undefined, so the run fails on the echo.",
          "let output_total = {$total_plot}.onoise_total",
          "if white gt 0 and output_total gt 0",
          "  let ota1_white_nv = sqrt(white)*1e9",
          "  let ota1_flicker_k = flicker",
          "  let ota1_corner_khz = flicker/white/1e3",
          "  let ota1_output_uv = output_total*1e6",
          "end",
          "echo ota1_white_nv = $&ota1_white_nv",
          "echo ota1_flicker_k = $&ota1_flicker_k",
          "echo ota1_corner_khz = $&ota1_corner_khz",
          "echo ota1_output_uv = $&ota1_output_uv",
          ".endc", ".end"]
    return "\n".join(L) + "\n"

if not sys.argv[1:] or not set(sys.argv[1:]) <= {"ota1", "ota2", "model"}:
    sys.exit("usage: python3 benches/ota_ac_gen.py ota1 ota2 model")
for target in sys.argv[1:]:
    if target == "model":
        open("benches/model_ota.sp", "w").write(model_deck())
    else:
        open(f"benches/{target}_ac.sp", "w").write(deck(target))
