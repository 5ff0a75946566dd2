.subckt cp_pfd REF FB TM_UP TM_DN RANGE2 RANGE1 RANGE0 TRIM3 TRIM2 TRIM1 TRIM0
+ UP UPB DN DNB UPOFF UPOFFB DNOFF DNOFFB EN ENB RNG2 RNG1 RNG0 TRMB3 TRMB2 TRMB1 TRMB0
+ VDD VDDL VSS

* up and down halves
Xup REF reset ENB TM_UP up_drive up_driveb UP UPB VDD VDDL VSS cp_pfd_half
Xdn FB reset ENB TM_DN dn_drive dn_driveb DN DNB VDD VDDL VSS cp_pfd_half

* no equalising load on dn
* the drawn core loads up and upb with 15.0 fF each and dn and dnb with 14.2 fF at typ (charge over
* the swing, both lines of a pair switching; 15.0 and 12.6 fF at slow, 15.2 and 15.8 fF at fast).
* the smallest mim the kit draws is 2.1 fF, more than the difference, so both halves see the core's own load

* reset
* the delay sits in the slow fall of the nand's long stack, and the inverter after it gives both
* clear devices one sharp edge, so their threshold mismatch does not turn into pulse width.
* while EN is low the inverter's pull-down is cut and reset is held high, which keeps both
* flip-flops cleared and the pulse shifters still
Xmrp1 resetb up_drive VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u $ ends the reset once either flip-flop has cleared
Xmrp2 resetb dn_drive VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u $ as above
Xmrn1 resetb up_drive reset_mid VSS sg13_lv_nmos w=0.15u l=0.9u $ length sets the reset pulse, narrow so the stack loads both shifter inputs alike
Xmrn2 reset_mid dn_drive VSS VSS sg13_lv_nmos w=0.15u l=0.9u $ as above
Xmip reset resetb VDDL VDDL sg13_lv_pmos w=1.2u l=0.13u $ sharp edge into both clear devices
Xmin reset resetb reset_low VSS sg13_lv_nmos w=0.6u l=0.13u $ releases the reset
Xmie reset_low EN VSS VSS sg13_hv_nmos w=1u l=0.45u $ full-swing gate, barely slows the release
Xmih reset EN VDDL VDDL sg13_hv_pmos w=0.3u l=0.4u $ holds reset high while EN is low, static

* static shifters
Xr2 RANGE2 RNG2 rng2b VDD VDDL VSS cp_pfd_level
Xr1 RANGE1 RNG1 rng1b VDD VDDL VSS cp_pfd_level
Xr0 RANGE0 RNG0 rng0b VDD VDDL VSS cp_pfd_level
Xt3 TRIM3 trim3_high TRMB3 VDD VDDL VSS cp_pfd_level
Xt2 TRIM2 trim2_high TRMB2 VDD VDDL VSS cp_pfd_level
Xt1 TRIM1 trim1_high TRMB1 VDD VDDL VSS cp_pfd_level
Xt0 TRIM0 trim0_high TRMB0 VDD VDDL VSS cp_pfd_level

* enable, any range bit set
Xmep2 EN rng2b VDD VDD sg13_hv_pmos w=0.5u l=0.45u $ static gate, small
Xmep1 EN rng1b VDD VDD sg13_hv_pmos w=0.5u l=0.45u $ as above
Xmep0 EN rng0b VDD VDD sg13_hv_pmos w=0.5u l=0.45u $ as above
Xmen2 EN rng2b en_mid2 VSS sg13_hv_nmos w=1u l=0.45u $ three-high stack with full-swing gates
Xmen1 en_mid2 rng1b en_mid1 VSS sg13_hv_nmos w=1u l=0.45u $ as above
Xmen0 en_mid1 rng0b VSS VSS sg13_hv_nmos w=1u l=0.45u $ as above
Xmbp ENB EN VDD VDD sg13_hv_pmos w=0.5u l=0.45u $ static, small
Xmbn ENB EN VSS VSS sg13_hv_nmos w=0.3u l=0.45u $ as above

* up source off in down-only mode
* the gate-at-vddl devices take their source from the pin and conduct only while that pin is low
Xmup1 UPOFFB UPOFF VDD VDD sg13_hv_pmos w=0.3u l=2u $ weak cross pair, long so the pull-downs win with 240 mV to spare
Xmup2 UPOFF UPOFFB VDD VDD sg13_hv_pmos w=0.3u l=2u $ as above
Xmus UPOFFB TM_DN TM_UP VSS sg13_hv_nmos w=2u l=0.45u $ on only for tm_dn high and tm_up low, vgs at most vddl
Xmur1 UPOFF TM_UP VSS VSS sg13_hv_nmos w=2u l=0.45u $ gate at vddl, static
Xmur2 UPOFF VDDL TM_DN VSS sg13_hv_nmos w=2u l=0.45u $ on while tm_dn is low

* down sink off in up-only mode
Xmdp1 DNOFFB DNOFF VDD VDD sg13_hv_pmos w=0.3u l=2u $ weak cross pair
Xmdp2 DNOFF DNOFFB VDD VDD sg13_hv_pmos w=0.3u l=2u $ as above
Xmds DNOFFB TM_UP TM_DN VSS sg13_hv_nmos w=2u l=0.45u $ on only for tm_up high and tm_dn low
Xmdr1 DNOFF TM_DN VSS VSS sg13_hv_nmos w=2u l=0.45u $ gate at vddl, static
Xmdr2 DNOFF VDDL TM_UP VSS sg13_hv_nmos w=2u l=0.45u $ on while tm_up is low
.ends

.subckt cp_pfd_half CLK RESET ENB TEST DRIVE DRIVEB OUT OUTB VDD VDDL VSS
* flip-flop, d tied high
* with both clocks low the latch has two stable states. the supply ramp leaves it cleared, and
* every transient starts from that state rather than from whichever the operating point finds
.ic v(Q)=0

* arm is precharged while the clock is low and cleared by the reset. the clock edge sets the
* latch only while armed, and the latch holds through the clock's low phase until the reset.
* after a reset with the clock still high, only the keeper holds arm low. it also pulls on arm
* for the few tens of picoseconds between a clock edge and the rise of q, which its length keeps small
Xmae arm_top ENB VDDL VDDL sg13_hv_pmos w=1u l=0.4u $ cuts the precharge while the reset is held, so the hold draws no current
Xmap1 arm_mid CLK arm_top VDDL sg13_lv_pmos w=0.5u l=0.13u $ precharge has the whole low phase
Xmap2 arm Q arm_mid VDDL sg13_lv_pmos w=0.5u l=0.13u $ off once set, so the reset never fights the precharge
Xman arm RESET VSS VSS sg13_lv_nmos w=1.2u l=0.13u $ clears arm early in the reset pulse, wide for matching
Xmap3 arm QB VDDL VDDL sg13_lv_pmos w=0.15u l=0.5u $ weak, holds arm high while set
Xmak arm CLK Q VSS sg13_lv_nmos w=0.15u l=2u $ weak keeper, ties arm to q while the clock is high, off through the precharge and once set
Xmqp1 QB arm VDDL VDDL sg13_lv_pmos w=2.4u l=0.13u $ clear, wide so a clear against a high clock is nearly as fast as one after it, also holds qb high while the supply ramps
Xmqp2 QB CLK qb_hold VDDL sg13_lv_pmos w=1.2u l=0.13u $ holds qb high when cleared, off before the set
Xmqp3 qb_hold Q VDDL VDDL sg13_lv_pmos w=1.2u l=0.13u $ as above
Xmqn1 QB CLK qb_mid VSS sg13_lv_nmos w=1.6u l=0.13u $ clock edge sets, clock on top
Xmqn2 QB Q qb_mid VSS sg13_lv_nmos w=0.15u l=0.5u $ holds qb low once set
Xmqn3 qb_mid arm VSS VSS sg13_lv_nmos w=1.6u l=0.13u $ as xmqn1
Xmop Q QB VDDL VDDL sg13_lv_pmos w=0.8u l=0.13u $ drives the test gate and the hold devices, narrow so the latch favours clear
Xmon Q QB VSS VSS sg13_lv_nmos w=1u l=0.13u $ wide, so the latch favours clear at power-up

* test mode
Xmgp1 gate_mid TEST VDDL VDDL sg13_lv_pmos w=3u l=0.13u $ stacked, test on the supply side
Xmgp2 DRIVEB Q gate_mid VDDL sg13_lv_pmos w=3u l=0.13u $ drives an 8u shifter input
Xmgn1 DRIVEB Q VSS VSS sg13_lv_nmos w=1.8u l=0.13u $ as above
Xmgn2 DRIVEB TEST VSS VSS sg13_lv_nmos w=0.4u l=0.13u $ static
Xmbp DRIVE DRIVEB VDDL VDDL sg13_lv_pmos w=3.6u l=0.13u $ drives the other 8u shifter input
Xmbn DRIVE DRIVEB VSS VSS sg13_lv_nmos w=1.8u l=0.13u $ as above

* level shifter
* each boost pulls its rising node up once the partner has fallen, and the output that
* follows that node cuts it off again
Xmlk1 fall rise VDD VDD sg13_hv_pmos w=0.3u l=1u $ weak keeper, overpowered by a vddl-driven input
Xmlk2 rise fall VDD VDD sg13_hv_pmos w=0.3u l=1u $ as above
Xmla1 fall rise fall_boost VDD sg13_hv_pmos w=2.53u l=0.4u $ boost, its width sets the out/outb skew: 2.53 um balances the sf and fs extremes
Xmla2 fall_boost OUTB VDD VDD sg13_hv_pmos w=2.53u l=0.4u $ boost cut-off, on the supply side so fall_boost rests at vdd
Xmlb1 rise fall rise_boost VDD sg13_hv_pmos w=2.53u l=0.4u $ as xmla1
Xmlb2 rise_boost OUT VDD VDD sg13_hv_pmos w=2.53u l=0.4u $ as xmla2
Xmln1 fall DRIVE VSS VSS sg13_hv_nmos w=8u l=0.45u ng=4 $ vgs is only vddl, wide for speed and matching
Xmln2 rise DRIVEB VSS VSS sg13_hv_nmos w=8u l=0.45u ng=4 $ as above

* predrivers
Xmsp1 fallb fall VDD VDD sg13_hv_pmos w=1u l=0.4u $ a fifth of the driver, keeps the shifter nodes light
Xmsn1 fallb fall VSS VSS sg13_hv_nmos w=1u l=0.45u $ as above
Xmsp2 riseb rise VDD VDD sg13_hv_pmos w=1u l=0.4u $ as above
Xmsn2 riseb rise VSS VSS sg13_hv_nmos w=1u l=0.45u $ as above

* output drivers
* five units for 60 fF settle the line well inside the shortest pulse, so the end of a
* pulse does not depend on its width
Xmop1 OUT riseb VDD VDD sg13_hv_pmos w=1.2u l=0.4u m=5 $ five units
Xmon1 OUT riseb VSS VSS sg13_hv_nmos w=0.45u l=0.45u m=5 $ five units
Xmop2 OUTB fallb VDD VDD sg13_hv_pmos w=1.2u l=0.4u m=5 $ five units
Xmon2 OUTB fallb VSS VSS sg13_hv_nmos w=0.45u l=0.45u m=5 $ five units
.ends

.subckt cp_pfd_level IN OUT OUTB VDD VDDL VSS
* the input pin itself pulls out low through xmn2, which saves an input inverter
Xmp1 OUTB OUT VDD VDD sg13_hv_pmos w=0.3u l=2u $ weak cross pair, no static current
Xmp2 OUT OUTB VDD VDD sg13_hv_pmos w=0.3u l=2u $ as above
Xmn1 OUTB IN VSS VSS sg13_hv_nmos w=2u l=0.45u $ gate at vddl, still wins at the slow corner with vddl 240 mV low
Xmn2 OUT VDDL IN VSS sg13_hv_nmos w=2u l=0.45u $ source on the pin, on while the pin is low
.ends
