cp_pfd with its clocks held high after a reset, then one clock held while the other runs
.param fref=16.368e6 tref={1/fref}
.param hold_end=20u run_end=22u stop=24u
.csparam tref={tref}
.csparam hold_end={hold_end}
.csparam run_end={run_end}
.csparam stop={stop}
.csparam vdd_half={vdd/2}

* supplies
Vdd VDDS 0 {vdd}
Rdd VDDS VDD 1
Vddl VDDLS 0 {vddl}
Rddl VDDLS VDDL 1

* clocks
* both rise together at 10 ns and stay high to 20 us. FB then runs while REF stays high, and
* from 22 us REF runs while FB stays high
Vref REFS 0 PWL(0 0 10n 0 10.1n {vddl} {run_end} {vddl} {run_end+0.1n} 0)
Vrefrun REFR REFS PULSE(0 {vddl} {run_end+tref/2} 100p 100p {tref/2-100p} {tref})
Rref REFR REF 50
Vfb FBS 0 PWL(0 0 10n 0 10.1n {vddl} {hold_end} {vddl} {hold_end+0.1n} 0 {run_end} 0 {run_end+0.1n} {vddl})
Vfbrun FBR FBS PULSE(0 {vddl} {hold_end+tref/2} 100p 100p {tref/2-100p} {tref} {(run_end-hold_end)/tref-1})
Rfb FBR FB 50

* range 4, trim 8, normal mode
Vhi HI 0 {vddl}
Rr2 HI RANGE2 1k
Rr1 0 RANGE1 1k
Rr0 0 RANGE0 1k
Rt3 HI TRIM3 1k
Rt2 0 TRIM2 1k
Rt1 0 TRIM1 1k
Rt0 0 TRIM0 1k
Rtu 0 TM_UP 1k
Rtd 0 TM_DN 1k

Xpfd REF FB TM_UP TM_DN RANGE2 RANGE1 RANGE0 TRIM3 TRIM2 TRIM1 TRIM0
+ UP UPB DN DNB UPOFF UPOFFB DNOFF DNOFFB EN ENB RNG2 RNG1 RNG0 TRMB3 TRMB2 TRMB1 TRMB0
+ VDD VDDL 0 cp_pfd

* next stage, the drawn core's gate loads (15 and 14 fF at typ) and the top cell's 25 fF wire estimate
Cup UP 0 40f
Cupb UPB 0 40f
Cdn DN 0 39f
Cdnb DNB 0 39f
Cupoff UPOFF 0 30f
Cupoffb UPOFFB 0 30f
Cdnoff DNOFF 0 30f
Cdnoffb DNOFFB 0 30f
Cen EN 0 30f
Cenb ENB 0 30f

.control
save v(ref) v(fb) v(up) v(dn)
tran 100p $&stop 0 1n

* output edges, one a change of state between two time points
let points = length(time)
let last = points - 1
let before = last - 1
let t = time[1,$&last]
let up_high = v(up) gt vdd_half
let dn_high = v(dn) gt vdd_half
let up_edges = abs(up_high[1,$&last] - up_high[0,$&before])
let dn_edges = abs(dn_high[1,$&last] - dn_high[0,$&before])

* an edge is behind a clock edge when it falls within 5 ns after a rising edge of either clock:
* the common edge at 10 ns, each fb edge while fb runs, each ref edge while ref runs
let window = 5n
let after_common = (t ge 10n) * (t lt 10n + window)
let fb_phase = t - hold_end - tref/2
let fb_behind = (fb_phase ge 0) * (t lt run_end) * ((fb_phase - floor(fb_phase/tref)*tref) lt window)
let ref_phase = t - run_end - tref/2
let ref_behind = (ref_phase ge 0) * ((ref_phase - floor(ref_phase/tref)*tref) lt window)
let behind = (after_common + fb_behind + ref_behind) gt 0

let stray_up = mean(up_edges * (1 - behind)) * length(t)
let stray_dn = mean(dn_edges * (1 - behind)) * length(t)
let spurious = stray_up + stray_dn
let all_edges = mean(up_edges + dn_edges) * length(t)
echo "spurious_up = $&stray_up"
echo "spurious_dn = $&stray_dn"
echo "spurious_edges = $&spurious"
echo "output_edges = $&all_edges"

* the states at the end: up set by the first ref edge after the reset, dn cleared by it
let up_end = v(up)[$&last] / (2*vdd_half)
let dn_end = v(dn)[$&last] / (2*vdd_half)
echo "up_end = $&up_end"
echo "dn_end = $&dn_end"
.endc
.end
