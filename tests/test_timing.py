import pytest

from shelter.timing import TimingError, main, worst_slacks

BANNER = (
    "OpenROAD 26Q2\n"
    "Features included (+) or not (-): +GPU +GUI +Python\n"
    "This program is licensed under the BSD-3 license. See the LICENSE file for details.\n"
)


def log(tmp_path, name, setup, hold, extra=""):
    path = tmp_path / name
    path.write_text(f"{BANNER}{extra}worst slack max {setup}\nworst slack min {hold}\n")
    return path


def test_worst_of_two_corners_in_both_orders(tmp_path):
    slow = log(tmp_path, "slow.log", "182.7680", "1.3554")
    fast = log(tmp_path, "fast.log", "184.1308", "0.1065")
    assert worst_slacks([slow, fast]) == (182.768, 0.1065)
    assert worst_slacks([fast, slow]) == (182.768, 0.1065)


def test_setup_and_hold_come_from_their_own_corner(tmp_path):
    slow = log(tmp_path, "slow.log", "3.5000", "2.0000")
    fast = log(tmp_path, "fast.log", "7.0000", "0.2500")
    assert worst_slacks([slow, fast]) == (3.5, 0.25)
    assert worst_slacks([fast, slow]) == (3.5, 0.25)


def test_negative_slack_is_kept(tmp_path):
    slow = log(tmp_path, "slow.log", "-0.2500", "0.5000")
    fast = log(tmp_path, "fast.log", "3.0000", "-0.0100")
    assert worst_slacks([fast, slow]) == (-0.25, -0.01)


def test_command_line_prints_figures(tmp_path, capsys):
    assert main([str(log(tmp_path, "slow.log", "2.0", "0.5"))]) == 0
    assert capsys.readouterr().out == "setup_slack_ns = 2.0000\nhold_slack_ns = 0.5000\n"


@pytest.mark.parametrize("setup, hold", [("INF", "1.0"), ("1.0", "INF"), ("-INF", "1.0"), ("inf", "inf"), ("nan", "1.0"), ("1.0", "NaN")])
def test_slack_that_is_not_finite_fails(tmp_path, capsys, setup, hold):
    good = log(tmp_path, "good.log", "2.0", "0.5")
    bad = log(tmp_path, "bad.log", setup, hold)
    with pytest.raises(TimingError, match="bad.log"):
        worst_slacks([good, bad])
    assert main([str(good), str(bad)]) == 1
    captured = capsys.readouterr()
    assert "slack_ns" not in captured.out
    assert "shelter.timing: " in captured.err


# An unreadable SDC and a missing SPEF, as OpenROAD logs them when the script is read from
# standard input, where it reports slack after the error.
@pytest.mark.parametrize(
    "line",
    [
        "[ERROR STA-0340] cannot open 'constraint.sdc'.\n",
        "Error: timing.tcl, 4 STA-0340\n",
        "error reading \"file4\": illegal operation on a directory\n",
        "cannot read file 6_final.spef.\n",
        "Warning: CANNOT find net y[0]\n",
    ],
)
def test_error_or_cannot_line_fails(tmp_path, capsys, line):
    path = log(tmp_path, "sta.log", "182.9139", "1.2762", extra=line)
    with pytest.raises(TimingError, match=":4: "):
        worst_slacks([path])
    assert main([str(path)]) == 1
    assert "slack_ns" not in capsys.readouterr().out


def test_trouble_after_the_slack_fails(tmp_path):
    path = log(tmp_path, "sta.log", "2.0", "0.5")
    path.write_text(path.read_text() + "[ERROR ODB-0001] late\n")
    with pytest.raises(TimingError):
        worst_slacks([path])


@pytest.mark.parametrize("text", ["", "worst slack max 1.0\n", "worst slack max 1.0\nworst slack min inf-ish\n"])
def test_incomplete_log_fails(tmp_path, text):
    path = tmp_path / "sta.log"
    path.write_text(text)
    with pytest.raises(TimingError):
        worst_slacks([path])


def test_missing_log_fails(tmp_path, capsys):
    good = log(tmp_path, "good.log", "2.0", "0.5")
    with pytest.raises(TimingError, match="none.log"):
        worst_slacks([good, tmp_path / "none.log"])
    assert main([str(tmp_path / "none.log")]) == 1
    assert main([]) == 1
    assert "slack_ns" not in capsys.readouterr().out
