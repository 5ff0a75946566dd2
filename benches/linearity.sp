charge against phase offset, range 4, trim 8
.include spice/cplf.spice
.param fref=16.368e6 tref={1/fref}
.options method=gear reltol=1e-4

* supplies and reference
Vdd VDDS 0 {vdd}
Rdd VDDS VDD 1
Vddl VDDLS 0 {vddl}
Rddl VDDLS VDDL 1
Iref 0 IREF 50u

* clocks, held low while the currents are read
* a flat pulse still sets a breakpoint at every edge, so its period stays longer than the reading
Vref REFS 0 PULSE(0 0 10n 100p 100p 1u 200u)
Rref REFS REF 50
Vfb FBS 0 PULSE(0 0 10n 100p 100p 1u 200u)
Rfb FBS FB 50

* control pins, up alone and then dn alone while the currents are read
Vhi HI 0 {vddl}
Vtu TMUS 0 PULSE({vddl} 0 25u 2n 2n 1 2)
Vtd TMDS 0 PULSE(0 {vddl} 25u 2n 2n 1 2)
Rr2 HI RANGE2 1k
Rr1 0 RANGE1 1k
Rr0 0 RANGE0 1k
Rt3 HI TRIM3 1k
Rt2 0 TRIM2 1k
Rt1 0 TRIM1 1k
Rt0 0 TRIM0 1k
Rtu TMUS TM_UP 1k
Rtd TMDS TM_DN 1k

Xdut REF FB TM_UP TM_DN RANGE2 RANGE1 RANGE0 TRIM3 TRIM2 TRIM1 TRIM0 IREF VCTRL VDD VDDL 0 cplf
Xload VCTRL 0 cap_cmim w=36.5u l=36.5u $ vco varactor

* tester force, connected only while the currents are read
Vsmu SMU 0 1.5
Rsmu SMU VCTRL 10
.ic v(VCTRL)=1.5 v(xdut.xlf.lfz)=0 v(xdut.vx)=1.5

.control
* pump currents of this run in one transient, since the dn-only operating point does not
* always converge at the slow corner; dn is read from 65 us after the change, four gate-line
* time constants at the slow corner
save i(vsmu) v(hi)
* the test-mode pins flip the mode latches and level shifters at 25 us, where second-order Gear stalls
* ("timestep too small") at some edge times and corners and not at others; the readings are DC levels, so
* this transient alone runs first-order, and the charge runs below keep second order
option maxord=1
tran 1u 100u 0 200n
option maxord=2
meas tran iup avg i(vsmu) from=15u to=20u
meas tran idn avg i(vsmu) from=90u to=100u
let i_up = abs(iup)
set i_up = "$&i_up"
let i_dn = abs(idn)
set i_dn = "$&i_dn"
let high = v(hi)[0]
set high = "$&high"
let i_up_ua = $i_up * 1e6
let i_dn_ua = $i_dn * 1e6
echo "i_up_ua = $&i_up_ua"
echo "i_dn_ua = $&i_dn_ua"

* charge per cycle, two cycles between mid-cycle points 2.5 and 4.5 reference periods after the first edge at 10 ns;
* in a scratch run at typ the charge per cycle moved by at most 0.8 % of the pump current times the offset
* from the second cycle to the seventh, so a longer run would only repeat the reading
alter @vtu[pulse] = [ 0 0 0 2n 2n 1 2 ]
alter @vtd[pulse] = [ 0 0 0 2n 2n 1 2 ]
alter rsmu = 1e12
alter @vref[pulse] = [ 0 $high 10n 100p 100p 30.447n 61.095n ]
set worst = 0
set q_zero = 0
foreach off 0 50p -50p 100p -100p 200p -200p 500p -500p 1n -1n 2n -2n
  let delay = 10n + $off
  alter @vfb[pulse] = [ 0 $high $&delay 100p 100p 30.447n 61.095n ]
  save v(vctrl) v(xdut.vx) @c.xdut.xlf.xc1.c1[i] @c.xdut.xlf.xc2.c1[i] @c.xload.c1[i]
  tran 20p 290n 0 500p
  meas tran q1 integ @c.xdut.xlf.xc1.c1[i] from=162.74n to=284.93n
  meas tran q2 integ @c.xdut.xlf.xc2.c1[i] from=162.74n to=284.93n
  meas tran q3 integ @c.xload.c1[i] from=162.74n to=284.93n
  let q_cycle = (q1 + q2 + q3) / 2
  let q_cycle_fc = q_cycle * 1e15
  let vx_step = abs(v(xdut.vx) - v(vctrl))
  meas tran vx_dev max vx_step from=162.74n to=284.93n
  let vx_dev_mv = vx_dev * 1e3
  if $off = 0
    set q_zero = "$&q_cycle"
    echo "zero_offset_charge_fc = $&q_cycle_fc"
    echo "vx_deviation_mv = $&vx_dev_mv"
  else
    let lead = $off gt 0
    let expect = $off * (lead * $i_up + (1 - lead) * $i_dn)
    let error = 100 * abs((q_cycle - $q_zero - expect) / expect)
    echo "offset $off: charge $&q_cycle_fc fC, error $&error %, vx deviation $&vx_dev_mv mV"
    if error gt $worst
      set worst = "$&error"
    end
  end
end
echo "error_pct = $worst"

* large offsets, whichever clock leads starts first so that the detector sees that offset and not its
* complement; charge over four cycles between points 2 ns ahead of a leading edge, which no pulse spans.
* the tester holds vctrl again, because a pulse of most of a period drops up to 2 v across the filter
* resistor and would take vctrl out of its range; the charge then also counts the tester's current
alter rsmu = 10
set worst = 0
foreach off 20n -20n 40n -40n 55n -55n
  let ref_delay = 10n + ($off lt 0) * abs($off)
  let fb_delay = 10n + ($off gt 0) * abs($off)
  alter @vref[pulse] = [ 0 $high $&ref_delay 100p 100p 30.447n 61.095n ]
  alter @vfb[pulse] = [ 0 $high $&fb_delay 100p 100p 30.447n 61.095n ]
  save i(vsmu) @c.xdut.xlf.xc1.c1[i] @c.xdut.xlf.xc2.c1[i] @c.xload.c1[i]
  tran 20p 440n 0 500p
  let lead = $off gt 0
  meas tran q1 integ @c.xdut.xlf.xc1.c1[i] from=191.29n to=435.67n
  meas tran q2 integ @c.xdut.xlf.xc2.c1[i] from=191.29n to=435.67n
  meas tran q3 integ @c.xload.c1[i] from=191.29n to=435.67n
  meas tran q4 integ i(vsmu) from=191.29n to=435.67n
  let q_cycle = (q1 + q2 + q3 + q4) / 4
  let q_cycle_pc = q_cycle * 1e12
  let expect = $off * (lead * $i_up + (1 - lead) * $i_dn)
  let error = 100 * abs((q_cycle - $q_zero - expect) / expect)
  echo "offset $off: charge $&q_cycle_pc pC, error $&error %"
  if error gt $worst
    set worst = "$&error"
  end
end
echo "capture_error_pct = $worst"
.endc
.end
