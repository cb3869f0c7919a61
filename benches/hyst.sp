resaz whole circuit, falling and rising thresholds with the sequencer driving hysteresis
.include ../cells/resaz.spice
.include sg13g2_stdcell.spice
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.param vdd=3.3 vddl=1.2
.include supplies.spice

* rail: released at 1.110 V, at 11 us down to 1.0885 V in one clock, then 2 mV a clock to
* 1.0715 V. the control block replaces the rest once the first pass has found the falling
* threshold to within 2 mV
vcore core_src 0 pwl(0 1.110 11u 1.110 12u 1.0885 20.5u 1.0715 21u 1.0715)
rcore core_src vcore 1

* threshold code 00, the chip register's reset value
vthr0 thr_l0 0 0
vthr1 thr_l1 0 0

xdut vdda vddl 0 clk vcore vref ibias thr_l0 thr_l1 rst_n resaz
xload rst_buf rst_n vddl 0 sg13g2_buf_1

.csparam logic_half={vddl/2}
.csparam analog_half={vdd/2}

* each threshold is searched in two passes. a first pass ends at the strobe of its first
* decision of the new sign, which the sequencer counts once. 100 ns later, with p2 open, the
* rail steps 2.75 mV back, so the next decision has the old sign and the count starts again,
* and the second pass moves 0.5 mV a clock from there. the falling second pass ends when
* RST_N falls; the rail then holds for a clock, while the hysteresis that reset sets reaches
* the hysteresis unit at the next rise of p1, rises 8 mV in a clock, less than the 10 mV least
* hysteresis, and 2 mV a clock to 1.110 V for the rising first pass. the run ends when
* RST_N is released, or at the end of any pass without a change. linearize would pad a
* stopped run, so the raw file holds the simulator's own time points
.control
stop when time > 12u when v(xdut.dec) < $&analog_half
stop when time > 21u
tran 5n 130u
let coarse_end = time[length(time)-1]
if coarse_end lt 21u
  let rail_now = v(vcore)[length(time)-1]
  let jump_start = coarse_end + 100n
  let jump_end = coarse_end + 120n
  let fine_top = rail_now + 2.75m
  let fine_end = jump_end + 9u
  let fine_bottom = fine_top - 4.5m
  alter @vcore[pwl] = [ 0 $&rail_now $&jump_start $&rail_now $&jump_end $&fine_top $&fine_end $&fine_bottom ]
  delete all
  stop when time > $&jump_end when v(rst_n) < $&logic_half
  stop when time > $&fine_end
  resume
  let fall_end = time[length(time)-1]
  if fall_end lt fine_end
    let fall_rail = v(vcore)[length(time)-1]
    let hold_end = fall_end + 1u
    let fast_end = hold_end + 1u
    let fast_rail = fall_rail + 8m
    let rise_end = fast_end + (1.110 - fast_rail) / 2m * 1u
    alter @vcore[pwl] = [ 0 $&fall_rail $&hold_end $&fall_rail $&fast_end $&fast_rail $&rise_end 1.110 ]
    delete all
    stop when time > $&hold_end when v(xdut.dec) > $&analog_half
    stop when time > $&rise_end
    resume
    let coarse_end = time[length(time)-1]
    if coarse_end lt rise_end
      let rail_now = v(vcore)[length(time)-1]
      let jump_start = coarse_end + 100n
      let jump_end = coarse_end + 120n
      let fine_bottom = rail_now - 2.75m
      let fine_end = jump_end + 16u
      let fine_top = fine_bottom + 8m
      alter @vcore[pwl] = [ 0 $&rail_now $&jump_start $&rail_now $&jump_end $&fine_bottom $&fine_end $&fine_top ]
      delete all
      stop when time > $&jump_end when v(rst_n) > $&logic_half
      stop when time > $&fine_end
      resume
    end
  end
end
rusage time
write hyst.raw v(vcore) v(xdut.strobe) v(xdut.dec) v(rst_n) v(vddl)
.endc
.end
