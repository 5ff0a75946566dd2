# luff-pump datasheet

luff-pump is the charge pump and loop filter of the 1.571 GHz core-clock PLL of an application processor, on IHP SG13G2. It compares the 16.368 MHz reference REF with the VCO clock divided by 96 (FB) and drives the VCO control voltage VCTRL. A PFD on the 1.2 V rail sets two edge-triggered flip-flops, whose UP and DN pulses are level-shifted to 3.3 V and steer two cascoded current sources of RANGE x 100 uA. A source that is not switched to VCTRL is steered into a dump node VX, which a folded-cascode OTA holds at VCTRL, so the sources never leave saturation and a switch edge moves only the small charge of VX - VCTRL. A 4-bit DAC on the UP source is set on the tester so that UP equals DN on every die, and the code is kept in fuses. The loop filter (700 pF in series with 5 kohm, and 50 pF) is part of the macro. The control logic cp_ctrl holds RANGE, TRIM and the test mode behind a register port in the bus clock domain and applies them to the pump on a REF falling edge.

```
  bus port ─►┌─────────────┐ RANGE, TRIM, TM_UP, TM_DN on a REF falling edge
  fuses    ─►│ cp_ctrl     │───────────────────────────┐
  REF ──┬───►└─────────────┘                           ▼
        │   VDDL domain                 │              VDD domain
        └──►┌────────────────────┐ UP,UPB  ┌──────────────────────────────┐
 FB  ──────►│ cp_pfd             │────────►│ cp_core                      │      ┌────────┐
            │ DFF, DFF, AND,     │ DN,DNB  │ UP master + 8x source + trim │ OUT  │ cp_lf  │
            │ reset delay, test  │────────►│ DN master + 8x sink          │──┬──►│ C1,R,C2│
            │ mode gating, level │ TRMB    │ cascodes, steering pairs     │  │   └────────┘
            │ shifters           │────────►│ (filters in cp_gatefilter)   │  └──────────► VCTRL
            └────────────────────┘ RNG,EN  └──────────────────────────────┘
                                      │        ▲ IMP, IMN, VBPC, VBNC  │VX ▲
                                      ▼        │                       ▼   │
 IREF ──────────────────────────►┌──────────────┐  VBO   ┌──────────────────┐
                                 │ cp_bias      │───────►│ cp_ota  VCTRL→VX │
                                 └──────────────┘        └──────────────────┘
```

## Pins

| Pin | Type | Domain | Function |
|---|---|---|---|
| VDD | supply | 3.0 to 3.6 V | pump, bias, OTA, level shifters |
| VDDL | supply | 1.08 to 1.32 V | PFD, control inputs and cp_ctrl |
| VSS | ground | | one ground and substrate tie for both domains |
| IREF | input | VDD | 50 uA reference current, pushed into the pin |
| REF, FB | input | VDDL | 16.368 MHz reference and divided VCO clock |
| RANGE[2:0] | input | VDDL | pump current RANGE x 100 uA, 0 is off (driven by cp_ctrl) |
| TRIM[3:0] | input | VDDL | UP current (56 + TRIM) / 64 x nominal, 8 is nominal (driven by cp_ctrl) |
| TM_UP, TM_DN | input | VDDL | test mode, below (driven by cp_ctrl) |
| VCTRL | analog | VDD | pump output, loop filter and VCO control, tester force pin |

| TM_UP | TM_DN | Mode |
|---|---|---|
| 0 | 0 | normal, the PFD drives the pump |
| 1 | 0 | UP-only: UP is held on VCTRL and the DN sink is switched off at its cascode gate |
| 0 | 1 | DN-only: DN is held on VCTRL and the UP source is switched off at its cascode gate |
| 1 | 1 | both held on VCTRL, for a direct UP minus DN reading |

The start-up row ramps VDD, VDDL and IREF together over 10 us with RANGE at 4. After RANGE steps from 0 to a running code the filtered gate lines charge with a time constant of about 12 us, and the VDD current was within 2 % of its final value 43 us (typ) to 46 us (slow) after the step (doc/records/powerup_window.txt, schematic, recorded with the 10 um UP steering switches of an earlier core).

## Control logic

cp_ctrl (rtl/cp_ctrl.sv) is synthesisable SystemVerilog with two clock domains. The register port runs on the rising edge of bus_clk, and the pin register runs on the falling edge of REF, when no pump pulse is in flight.

| Port | Direction | Width | Function |
|---|---|---|---|
| bus_clk | input | 1 | register port clock, rising edge |
| rst_n | input | 1 | asynchronous reset, active low, released in each domain by a two-flop synchroniser |
| bus_write | input | 1 | write strobe, taken on a bus_clk edge while bus_ready is high |
| bus_addr | input | 2 | register address |
| bus_wdata | input | 16 | write data |
| bus_rdata | output | 16 | read data of the addressed register, combinational |
| bus_ready | output | 1 | low while a written word is on its way to the pins; a write must be held until it is high |
| fuse_trim | input | 4 | trim code from the fuses, taken while reset is held |
| ref_clk | input | 1 | REF, the reference clock of the PLL |
| pin_range, pin_trim, pin_tm_up, pin_tm_dn | output | 3, 4, 1, 1 | RANGE, TRIM, TM_UP and TM_DN of the macro |

| Address | Register | Access | Bits | Reset |
|---|---|---|---|---|
| 0 | CONTROL | read and write | [2:0] RANGE, [7:4] TRIM, [8] TM_UP, [9] TM_DN, others read 0 | RANGE 0, TRIM from fuse_trim, normal mode |
| 1 | STATUS | read only | [0] APPLIED, set when the last word written has reached the pins | 1 |
| 2 | PINS | read only | the word on the macro pins, laid out as CONTROL, valid while APPLIED is set | as CONTROL |
| 3 | | read only | reads 0 | |

A write of CONTROL is held in the bus domain and announced by a request toggle, which a two-flop synchroniser carries into the REF domain. The pins take the whole word on the third REF falling edge after the write, and an acknowledge toggle returns through a second two-flop synchroniser, so APPLIED and bus_ready are set again on the second bus_clk edge after that. At 100 MHz and 16.368 MHz a write takes at most 21 bus cycles. Writes to a busy port stall until bus_ready returns, so every word reaches the pins, whole and in order. The REF domain leaves reset on the second REF falling edge after rst_n rises, so the first write after a reset can take up to two REF periods longer. With REF stopped a word is never applied and never acknowledged, and APPLIED stays low until REF runs again or the macro is reset. bus_clk must run for at least two cycles while rst_n is low, because the fuse code is taken on those edges. Until the first write the TRIM pins show that fuse code.

The logic was taken through the kit's stock OpenROAD flow (flow/), at 100 MHz on bus_clk and 16.368 MHz on REF, with the two clocks asynchronous to each other. Its rows are in the electrical table below.

![cp_ctrl layout](cp_ctrl_layout.png)

## Electrical characteristics

Every figure below comes from one whole sign-off run of signoff/cplf.toml, named above the table. Trim rows hold 20 fixed-seed mismatch samples at each process corner, and every other transistor row is nominal. The corners are typ (tt, 3.3 V, 1.2 V, 27 C), slow (ss, 3.0 V, 1.08 V, -40 C, resistors and capacitors wcs) and fast (ff, 3.6 V, 1.32 V, 105 C, bcs). The transistor rows simulate the Magic extraction of the drawn cp_core (capacitance only) with the schematics of the other blocks, as the Source column says. Note that signoff's own table (spec/table.md) calls every such row "schematic". The figure is the worst of the samples or VCTRL points at each corner.

<!-- generated electrical table: python3 doc/plots.py /tmp/ci2/main/build/signoff/cplf --label 'clean-clone run of c03fefb'; edit the script, not the table -->

From the clean-clone run of c03fefb:

| Row | What it judges | Limit | typ | slow | fast | Source |
|---|---|---|---|---|---|---|
| lock | whole path on transistors locks at every corner: time until every REF to FB edge offset stays within 100 ps | at most 15 us | 9.724 | 12.05 | 7.708 | lock bench, extracted cp_bias, cp_core, cp_ota, schematic of the other blocks |
| lock_typ | whole path on transistors locks: time until every REF to FB edge offset stays within 100 ps, from 100 mV off lock | at most 15 us | 9.724 |  |  | lock bench, extracted cp_bias, cp_core, cp_ota, schematic of the other blocks |
| phase_linearity | worst error of charge less the zero-offset charge against pump current times offset, +-50 ps to +-2 ns, sign included (schematic) | at most 10 % | 3.206 | 5.974 | 2.708 | linearity bench, extracted cp_bias, cp_core, cp_ota, schematic of the other blocks |
| net_charge | \|net charge per cycle\| at zero phase error over 200 cycles, filter from 1.5 V (extracted core) | at most 30 fC | 2.962 | 1.768 | 3.377 | netcharge bench, extracted cp_bias, cp_core, cp_ota, schematic of the other blocks |
| flow_routing | violations after detailed routing of the control logic in the kit's OpenROAD flow | at most 0 | 0 |  |  | routed cp_ctrl, OpenROAD, slow and fast cells with 5 % derate |
| flow_setup | worst setup slack of the control logic at the slow and fast corners with 5 % derate | at least 0 ns | 0.4306 |  |  | routed cp_ctrl, OpenROAD, slow and fast cells with 5 % derate |
| flow_hold | worst hold slack of the control logic at the slow and fast corners with 5 % derate | at least 0 ns | 0.1294 |  |  | routed cp_ctrl, OpenROAD, slow and fast cells with 5 % derate |
| model_agreement | Python model against the transistors on pump current, UP and DN at VCTRL 0.6, 1.5 and 2.4 V | at most 3 % | 0.6883 | 0.7348 | 0.6148 | Python model, fitted to block runs of the same corner |
| ref_spur | reference spur predicted by the model | at most -60 dBc (stretch) | -92.11 | -97.66 | -89.78 | Python model, fitted to block runs of the same corner |
| startup | after a 10 us supply ramp, time until VDD current is within 2 % of final and VX within 10 mV of VCTRL | at most 100 us | 42.63 | 48.07 | 37.54 | startup bench, extracted cp_bias, cp_core, cp_ota, schematic of the other blocks |
| trim_mismatch | UP/DN mismatch after trim, at the trim condition (27 C, 3.3 V, VCTRL 1.5 V, code 4), each process, every sample (schematic) | at most 1 % | 0.7654 | 0.7215 | 0.7374 | trim bench, extracted cp_bias, cp_core, cp_ota, schematic of the other blocks |
| range_mismatch | UP/DN mismatch over VCTRL 0.6 to 2.4 V with the trim code found at 27 C (extracted core) | at most 3 % | 0.3463 | 0.3006 | 0.3835 | sweep bench, extracted cp_bias, cp_core, cp_ota, schematic of the other blocks |
| ota_phase_margin | OTA loop phase margin, loaded as placed, at VCTRL 0.6, 1.5 and 2.4 V (extracted core) | at least 55 deg | 71.3 | 72.85 | 72.94 | ota bench, extracted cp_bias, cp_core, cp_ota, schematic of the other blocks |
| noise_100k | output current noise at 100 kHz, both sources held on, a .noise estimate | at most 50 pA/rtHz | 22.94 | 21.38 | 23.78 | noise bench, extracted cp_bias, cp_core, cp_ota, schematic of the other blocks |
| supply_vdd | VDD pin current, locked, code 4 | at most 1.4 mA | 0.9995 |  |  | supply bench, extracted cp_bias, cp_core, cp_ota, schematic of the other blocks |
| supply_vddl | VDDL pin current, locked, code 4 | at most 50 uA | 4.277 |  |  | supply bench, extracted cp_bias, cp_core, cp_ota, schematic of the other blocks |
| logic_bench | failures of the self-checking bench of the control logic against its model | at most 0 | 0 |  |  | RTL in Icarus |
| logic_reset | outputs unknown after reset in Icarus | at most 0 | 0 |  |  | RTL in Icarus |
| model_charge | model's signed net charge per cycle at zero phase error, with the code that the tester's rule picks at 27 C and 3.3 V, against a 20-cycle whole-path transient with the same code | at most 2 fC | 0.4054 | 0.2966 | 0.3813 | Python model, fitted to block runs of the same corner |
| ota_offset | systematic offset of the OTA in unity gain, VX against VCTRL, loaded by the core as placed (the DC loop gain is printed beside it) | at most 2 mV | 0.8971 | 0.839 | 1.058 | ota bench, extracted cp_bias, cp_core, cp_ota, schematic of the other blocks |
| range_current | largest error of IUP and IDN against 100 uA a code, codes 1, 4 and 7, VCTRL 1.5 V, trim 8 (schematic) | at most 3 % | 0.784 | 0.772 | 0.85 | range bench, extracted cp_bias, cp_core, cp_ota, schematic of the other blocks |
| pfd_hold | UP and DN edges with no clock edge within 5 ns before them, cp_pfd alone: both clocks held high for 20 us after a reset, then each held high while the other runs (schematic) | at most 0 | 0 | 0 | 0 | pfd_hold bench, cp_pfd schematic alone |
| powerup_settle | after a step of RANGE from 0 to 4 with the clocks running, time until VX stays within 10 mV of VCTRL, judged over the 3.5 us after the step while the gate lines still charge (make powerup-window runs the same step to 80 us) | at most 100 us | 0.1424 | 0.1592 | 0.1178 | powerup bench, extracted cp_bias, cp_core, cp_ota, schematic of the other blocks |
| powerup_leakage | VDD pin current at RANGE 0 with REF and FB running, mean over the half microsecond before the step (the leakage with the clocks still held low is printed as ivdd_static_ua) | at most 1 uA | 0.1377 | 0.1212 | 0.1905 | powerup bench, extracted cp_bias, cp_core, cp_ota, schematic of the other blocks |
| capture | charge per cycle less the zero-offset charge against pump current times offset at +-20, +-40 and +-55 ns, sign included: the detector keeps its sign and gain over the whole period (schematic PFD, extracted core) | at most 10 % | 4.452 | 4.095 | 5.1 | linearity bench, extracted cp_bias, cp_core, cp_ota, schematic of the other blocks |

<!-- end of electrical table -->

Eight crossings of the specification's ranges that no locked corner holds were run on the schematic of every block (doc/records/crossings.txt and ota_crossings.txt): ff at 105 C, 3.0 V and 1.08 V with bcs passives; ss at 105 C, 3.6 V and 1.32 V with wcs passives; sf and fs at -40 C and at 105 C, each with 3.0 V, 1.08 V and typical passives; ff at 105 C, 3.6 V and 1.32 V with wcs passives; and ss at -40 C, 3.0 V and 1.08 V with bcs passives. The other crossings of the specification's ranges were not run, among them ss at 105 C with 3.0 V and 1.08 V, ss at -40 C with 3.6 V, ff at -40 C with either supply, typical transistors at either end of temperature or supply, and VDD and VDDL at opposite ends of their ranges, so the figures that follow bound these eight alone. At the eight, the trim residual is at most 0.18 %, the mismatch over VCTRL at most 0.60 %, the net charge at most 9.3 fC, the noise at most 23.8 pA/rtHz and the OTA offset at most 1.69 mV. One budget item is missed while the figure that it serves is met: the PFD's UP/UPB skew reaches 17.5 ps and its DN/DNB skew 14.8 ps at sf, 105 C, against the 10 ps share of skew in the net-charge budget (doc/records/pfd_corners.txt).

## Pump current and usable range

![UP and DN current against VCTRL](plots/pump_current.png)

At RANGE 4 the trimmed UP and DN currents stay within 1 % of their value at 1.5 V from 0.6 to 2.4 V at every corner (doc/records/pump_currents.txt, schematic). Saturation voltage grows with the square root of the code, so at the slow corner the usable range narrows as the code rises:

<!-- generated range table: python3 doc/plots.py /tmp/ci2/main/build/signoff/cplf --label 'clean-clone run of c03fefb'; edit the script, not the table -->

From the record doc/records/range_span_slow.txt, schematic of every block:

| RANGE | DN current at 1.5 V | Usable VCTRL range |
|---|---|---|
| 1 | 101 uA | 0.35 to 2.70 V |
| 2 | 201 uA | 0.30 to 2.70 V |
| 3 | 301 uA | 0.33 to 2.65 V |
| 4 | 401 uA | 0.37 to 2.58 V |
| 5 | 500 uA | 0.41 to 2.51 V |
| 6 | 600 uA | 0.44 to 2.45 V |
| 7 | 700 uA | 0.48 to 2.38 V |

<!-- end of range table -->

The range is the span of VCTRL over which both currents stay within 1 % of their value at 1.5 V, at TRIM 8 and the slow corner (doc/records/range_span_slow.txt, schematic of every block). The UP source sets the top of the range and the DN sink the bottom. Codes 5 to 7 are not judged by any row.

![Usable VCTRL range at the slow corner](plots/range_span.png)

## Trim

Every die is trimmed on the tester at 27 C, VDD = 3.3 V and VDDL = 1.2 V, with VCTRL held at 1.5 V by the tester's SMU. The tester drives the register port of cp_ctrl and keeps REF running during every write, because a word reaches the pins only on a REF falling edge. The readings are taken with REF and FB held low, so the pump sees a static test mode.

1. Release reset with bus_clk running. REF runs from here on, except during readings.
2. Write CONTROL = 0x284 (RANGE 4, TRIM 8, DN-only). Read STATUS until APPLIED is set, for at most 64 reads, then read PINS and compare it with the word written. A missing APPLIED or a different word refuses the die before anything is measured.
3. Stop REF and read the current into VCTRL over the last 10 us of a 90 us wait after the pins changed. The 80 us before that window are 5 time constants of the gate-line filter at wcs. A reading that drifts by more than 0.05 % over its 10 us is taken again 40 us later, at most twice. A settled reading more than 25 % from 400 uA refuses the die. This reading is IDN.
4. Write CONTROL = 0x184 (UP-only, TRIM 8) as in step 2 and read IUP(8) as in step 3.
5. Compute TRIM = 8 + round((IDN - IUP(8)) / 6 uA), clamped to 0 to 15.
6. Read IUP at that code and at its two neighbours, each written as in step 2 (for example 0x174, 0x194).
7. Keep the code with the smallest |IUP - IDN|. The mismatch is |IUP - IDN| / 400 uA. The code is written to the fuses, and fuse_trim loads it at every later reset.

pump/trim.py holds the procedure, which the trim bench runs on every mismatch sample. In the transistor run a tester model stands in for cp_ctrl and drives the pins as cp_ctrl would once the word has arrived, and the logic bench replays the procedure's own write sequence through cp_ctrl with REF running and checks the pins after every write.

![UP/DN mismatch before and after trim](plots/trim_mismatch.png)

<!-- generated trim table: python3 doc/plots.py /tmp/ci2/main/build/signoff/cplf --label 'clean-clone run of c03fefb'; edit the script, not the table -->

From the clean-clone run of c03fefb:

| Corner | Samples | Before trim, worst | mean | sigma | After trim, worst | mean | sigma | Codes found |
|---|---|---|---|---|---|---|---|---|
| typ | 20 | 3.15 % | 1.46 % | 0.86 % | 0.77 % | 0.34 % | 0.24 % | 7 to 10 |
| slow | 20 | 3.07 % | 1.42 % | 0.84 % | 0.72 % | 0.33 % | 0.23 % | 7 to 10 |
| fast | 20 | 3.22 % | 1.49 % | 0.88 % | 0.74 % | 0.35 % | 0.24 % | 6 to 10 |

<!-- end of trim table -->

Before trim is the mismatch at TRIM 8 and after trim is the mismatch at the code found, both at the trim condition on the corner's process, from the trim readings of the run named in the electrical table.

## Charge against phase offset

![Charge per cycle against phase offset](plots/charge_offset.png)

The PFD keeps its sign and gain over the whole reference period. The charge per cycle less the zero-offset charge follows the pump current times the offset within the electrical table's linearity and capture rows, from 50 ps to 55 ns either way.

## Lock

![VCTRL during lock](plots/lock_transient.png)

The lock bench starts the filter and VX at 1.40 V with the VCO bench model (50 MHz/V, lock at 1.50 V) and the first REF and FB edges within 1 ns. With the first FB edge 0.75 of a period late, the loop locked from VCTRL = 0.6 V and 2.4 V in 9.4 and 15.1 us at typ and 16.3 and 20.6 us at slow (doc/records/acquisition.txt, schematic, recorded with the 10 um UP steering switches of an earlier core).

## Model

pump/model.py predicts the pump from block simulations of the same corner, with the trim code that the tester's rule picks from the same fits at 27 C and 3.3 V. The reference spur is the net charge as an impulse train into the filter impedance at fref through Kvco = 50 MHz/V. The in-band phase noise is the current noise times 2 pi N / Icp, given twice: with both sources held on, as the .noise estimate takes them, which is an upper bound, and in lock, with the noise power scaled by the conduction fraction of the pulses (the pulse width from the PFD fit times fref). The scaling holds for the white parts of the noise, and the gate-line parts, which lie far below fref, scale by the square of the fraction, so the locked figure is an upper estimate as well. The model's net charge is held within 2 fC of a 20-cycle whole-path transient with the same code (row model_charge). The specification's stretch goal for the spur is -60 dBc.

<!-- generated model table: python3 doc/plots.py /tmp/ci2/main/build/signoff/cplf --label 'clean-clone run of c03fefb'; edit the script, not the table -->

From the clean-clone run of c03fefb:

| Corner | Reference spur | In-band phase noise, both sources on | In lock, conduction fraction | Net charge per cycle | Whole-path transient | Output noise at 100 kHz |
|---|---|---|---|---|---|---|
| typ | -92.1 dBc | -92.2 dBc/Hz | -111.5 dBc/Hz, 0.0117 | -2.56 fC | -2.96 fC | 23.1 pA/rtHz |
| slow | -97.7 dBc | -92.8 dBc/Hz | -110.7 dBc/Hz, 0.0163 | -1.48 fC | -1.78 fC | 21.5 pA/rtHz |
| fast | -89.8 dBc | -91.9 dBc/Hz | -111.9 dBc/Hz, 0.0100 | -3.01 fC | -3.39 fC | 23.9 pA/rtHz |

<!-- end of model table -->

## Area

In the clean-clone run of 12af8f6 the drawn cp_core covers 9403 um2 (88.1 by 106.7 um), cp_bias 12958 um2 (160 by 81 um) and cp_ota 14828 um2 (91.0 by 162.9 um), each clean in the kit's KLayout DRC and matched to its schematic in LVS, with each part of every N+ active within the 20 um of the kit's rule LU.b of a substrate tie (layout/latchup.py). The routed cp_ctrl block is 14963 um2 (clean-clone run of c03fefb). cp_pfd, cp_gatefilter and cp_lf are schematics. Their largest devices are the loop filter's MIM capacitors, 750 pF at 1.5 fF/um2, or about 0.50 mm2, which set the size of the macro.

![cp_core layout](cp_core_layout.png)

![cp_bias layout](cp_bias_layout.png)

![cp_ota layout](cp_ota_layout.png)
