* supplies ramp together in {tramp}, then hold
* a 0.35 us ramp releases RST_N at 10 us, or at 11 us at slow where the drawn por is slower,
* and a 0.2 us one makes the guard clamp an accepted point at the fast corner
.param tramp=0.35u
vdda vdda 0 pwl(0 0 {tramp} {vdd})
vddl vddl 0 pwl(0 0 {tramp} {vddl})

* reference and bias as a bandgap gives them: up with VDDA, held from VDDA = 1.2 V on
vref vref_src 0 pwl(0 0 {tramp*1.2/vdd} 0.6)
rref vref_src vref 1k
ibias vdda ibias pwl(0 0 {tramp*1.2/vdd} 1u)
rbias vdda ibias 50meg

* clock from 0 to VDDA
vunit unit 0 pulse(0 1 0.5u 5n 5n 495n 1u)
bclk clk_src 0 v=v(unit)*v(vdda)
rclk clk_src clk 1k
