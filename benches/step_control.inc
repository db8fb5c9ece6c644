* STEP CONTROL OF THE WHOLE-CIRCUIT DECKS
* A regenerated StrongARM can jump to its other state across one long trapezoidal time step
* while pc is still high: at trtol 3 the step grew to about 1 ns there and 53 decisions swapped
* in 192 clocks at ss_cold. trtol 1 kept them all but did not finish 256 clocks in 40 minutes
* on the extracted first integrator. A breakpoint every 0.5 ns for 20 ns after each rise of clk
* keeps the step short wherever pc can be high (10 ns to 18 ns after the rise at ss_cold,
* earlier at the fast corners), so the decks that include this file run at trtol 7. The source
* drives only its own resistor.
VSTEP step_control 0 PWL(0 0 {tclk/2} 0 {tclk/2+0.5n} 0 {tclk/2+1n} 0 {tclk/2+1.5n} 0 {tclk/2+2n} 0
+ {tclk/2+2.5n} 0 {tclk/2+3n} 0 {tclk/2+3.5n} 0 {tclk/2+4n} 0 {tclk/2+4.5n} 0 {tclk/2+5n} 0
+ {tclk/2+5.5n} 0 {tclk/2+6n} 0 {tclk/2+6.5n} 0 {tclk/2+7n} 0 {tclk/2+7.5n} 0 {tclk/2+8n} 0
+ {tclk/2+8.5n} 0 {tclk/2+9n} 0 {tclk/2+9.5n} 0 {tclk/2+10n} 0 {tclk/2+10.5n} 0 {tclk/2+11n} 0
+ {tclk/2+11.5n} 0 {tclk/2+12n} 0 {tclk/2+12.5n} 0 {tclk/2+13n} 0 {tclk/2+13.5n} 0 {tclk/2+14n} 0
+ {tclk/2+14.5n} 0 {tclk/2+15n} 0 {tclk/2+15.5n} 0 {tclk/2+16n} 0 {tclk/2+16.5n} 0 {tclk/2+17n} 0
+ {tclk/2+17.5n} 0 {tclk/2+18n} 0 {tclk/2+18.5n} 0 {tclk/2+19n} 0 {tclk/2+19.5n} 0 {tclk/2+20n} 0
+ {tclk} 0) r=0
RSTEP step_control 0 1k
* KLU factors the same matrix in less time than the default solver.
.options klu
