# luff-pump

luff-pump is a trimmed charge pump and loop filter hard macro for the 1.571 GHz core-clock PLL of an application processor, on IHP SG13G2. A PFD on the 1.2 V rail compares the 16.368 MHz reference with the VCO divided by 96. Its UP and DN pulses are level-shifted to 3.3 V and steer two cascoded current sources either into the control node VCTRL or into a dump node VX, which a folded-cascode OTA holds at VCTRL. The sources therefore never leave saturation, and a switch edge moves only the small charge of the difference between VX and VCTRL. A 4-bit DAC in the UP source is set on the tester so that the UP current equals the DN current on every die. The loop filter (700 pF in series with 5 kohm, and 50 pF) is part of the macro. The control logic cp_ctrl holds RANGE, TRIM and the test mode behind a register port in the bus clock domain, loads TRIM from the fuses at reset, and applies each word to the pins on a REF falling edge. The datasheet, doc/datasheet.md, gives the pins, modes and registers, the trim procedure as the tester runs it, and every figure of the last sign-off run.

```
            VDDL domain                 |              VDD domain
 REF ──►┌────────────────────┐ UP,UPB  ┌──────────────────────────────┐
 FB  ──►│ cp_pfd             │────────►│ cp_core                      │      ┌────────┐
 TM_UP─►│ DFF, DFF, AND,     │ DN,DNB  │ UP master + 8x source + trim │ OUT  │ cp_lf  │
 TM_DN─►│ reset delay, test  │────────►│ DN master + 8x sink          │──┬──►│ C1,R,C2│
 RANGE─►│ mode gating, level │ TRMB    │ cascodes, steering pairs,    │  │   └────────┘
 TRIM ─►│ shifters           │────────►│ (filters in cp_gatefilter)   │  └──────────► VCTRL
        └────────────────────┘ RNG,EN  └──────────────────────────────┘
                                  │        ▲ IMP, IMN, VBPC, VBNC  │VX ▲
                                  ▼        │                       ▼   │
 IREF ──────────────────────►┌──────────────┐  VBO   ┌──────────────────┐
                             │ cp_bias      │───────►│ cp_ota  VCTRL→VX │
                             └──────────────┘        └──────────────────┘
```

## Results

Every row of every sign-off configuration, with its limit, its worst figure and where that lies, from the clean-clone run named below. A netlist named "extracted" is the drawn block after Magic's extraction (capacitance only, parallel units merged back into one device each), and the whole-path rows of signoff/cplf.toml name the blocks that they simulated as extracted. cp_pfd, cp_gatefilter and cp_lf are still schematics, so signoff calls every whole-path row "met on the schematic", and the block row whose bench holds two of them stands in signoff/pending.

<!-- generated results table: python3 doc/plots.py /tmp/ci2/main/build/signoff/cplf --label 'clean-clone run of c03fefb'; edit the script, not the table -->

From the clean-clone run of c03fefb:

| Row | Limit | Worst | At | Netlist |
|---|---|---|---|---|
| lock | at most 15 us | 12.05 | slow | extracted cp_bias, cp_core, cp_ota, schematic of the other blocks |
| lock_typ | at most 15 us | 9.724 | typ | extracted cp_bias, cp_core, cp_ota, schematic of the other blocks |
| phase_linearity | at most 10 % | 5.974 | slow | extracted cp_bias, cp_core, cp_ota, schematic of the other blocks |
| net_charge | at most 30 fC | 3.377 | fast | extracted cp_bias, cp_core, cp_ota, schematic of the other blocks |
| flow_routing | at most 0 | 0 | typ | routed cp_ctrl |
| flow_setup | at least 0 ns | 0.4306 | typ | routed cp_ctrl |
| flow_hold | at least 0 ns | 0.1294 | typ | routed cp_ctrl |
| model_agreement | at most 3 % | 0.7348 | slow | model |
| ref_spur | at most -60 dBc (stretch) | -89.78 | fast | model |
| startup | at most 100 us | 48.07 | slow | extracted cp_bias, cp_core, cp_ota, schematic of the other blocks |
| trim_mismatch | at most 1 % | 0.7654 | typ temp=27 vdd=3.3 vddl=1.2 sample 19 | extracted cp_bias, cp_core, cp_ota, schematic of the other blocks |
| range_mismatch | at most 3 % | 0.3835 | fast | extracted cp_bias, cp_core, cp_ota, schematic of the other blocks |
| ota_phase_margin | at least 55 deg | 71.3 | typ vctrl=2.4 | extracted cp_bias, cp_core, cp_ota, schematic of the other blocks |
| noise_100k | at most 50 pA/rtHz | 23.78 | fast | extracted cp_bias, cp_core, cp_ota, schematic of the other blocks |
| supply_vdd | at most 1.4 mA | 0.9995 | typ | extracted cp_bias, cp_core, cp_ota, schematic of the other blocks |
| supply_vddl | at most 50 uA | 4.277 | typ | extracted cp_bias, cp_core, cp_ota, schematic of the other blocks |
| logic_bench | at most 0 | 0 | typ | RTL in Icarus |
| logic_reset | at most 0 | 0 | typ | RTL in Icarus |
| model_charge | at most 2 fC | 0.4054 | typ | model |
| ota_offset | at most 2 mV | 1.058 | fast vctrl=2.4 | extracted cp_bias, cp_core, cp_ota, schematic of the other blocks |
| range_current | at most 3 % | 0.85 | fast | extracted cp_bias, cp_core, cp_ota, schematic of the other blocks |
| pfd_hold | at most 0 | 0 | typ | schematic of every block |
| powerup_settle | at most 100 us | 0.1592 | slow | extracted cp_bias, cp_core, cp_ota, schematic of the other blocks |
| powerup_leakage | at most 1 uA | 0.1905 | fast | extracted cp_bias, cp_core, cp_ota, schematic of the other blocks |
| capture | at most 10 % | 5.1 | fast | extracted cp_bias, cp_core, cp_ota, schematic of the other blocks |
| bias_master_current | at most 3 % | 0.1912 | fast | extracted |
| core_range_mismatch | at most 3 % | 0.3848 | fast | extracted |
| ota_block_phase_margin | at least 55 deg | 71.32 | typ vctrl=2.4 | extracted cp_bias, cp_core, cp_ota, schematic of the other blocks |

<!-- end of results table -->

The table comes from the clean-clone `.ci/run` of c03fefb, with ../shared read-only beside the clone and an empty HOME, on 8 cores with no other work running. It ended in SIGNOFF PASS for signoff/cp_bias.toml and cp_core.toml and SIGNOFF OPEN for cp_ota.toml, whose row stands in signoff/pending. In signoff/cplf.toml all 24 rows passed and two of the three planted faults were caught, but dn_feed_leg_size gave no value, because it patched only the schematic of cp_bias, which is now drawn. That fault now patches the layout and the schematic alike and rebuilds the extraction. On a patched copy the range bench at typ gave 49.8 % against the 3 % limit, so the fault is caught. The run took 27.9 minutes of wall time and 173 CPU-minutes (10325 s user and 74 s system, from /usr/bin/time). The whole sign-off was run again on a clean clone of 11a28bc, whose circuits, benches and faults are those of the fault change above (the commits after it change documents alone), in the same way on 8 cores: SIGNOFF PASS for cp_bias, cp_core and cplf (24 of 24 rows, 3 of 3 planted faults caught) and SIGNOFF OPEN for cp_ota, in 34.9 minutes of wall time and 219 CPU-minutes (13062 s user and 82 s system, from /usr/bin/time). A second clean-clone run, of 410de8f, which changes text alone, gave the same verdicts in 39.2 minutes and 243 CPU-minutes (14506 s user and 90 s system); why the same work took 11 % more CPU time was not looked into. The tables above were not made again from those runs. All three runs are over the 150 CPU-minutes planned (signoff/pending, ci-cpu); spread over 2 cores, 243 CPU-minutes is about 122 minutes, past CI's two hours. After the tie between cp_ota's mirror rows and the first-order current reading of the linearity bench, clean-clone runs of 12af8f6 and of 2282af5 (the same circuits and benches, with the latch-up check's layers taken from layout/draw.py) ended in SIGNOFF PASS for cp_bias, cp_core and cplf (24 of 24 rows, 3 of 3 planted faults caught) and SIGNOFF OPEN for cp_ota, in 22.5 and 22.6 minutes of wall time and 135 and 137 CPU-minutes (8045 s and 8180 s user, 66 s system each, from /usr/bin/time), about 69 minutes on 2 cores. Why these took 40 % less CPU time than the runs above was not looked into, so the spread stands in ci-cpu.

## Sign-off

`signoff` is the project's sign-off command and must be installed on the machine. Its last line decides: only SIGNOFF PASS is signed off, and SIGNOFF OPEN means that every failing item stands in signoff/pending with its reason. signoff/cplf.toml judges the whole macro at typ (tt, 3.3 V, 1.2 V, 27 C), slow (ss, 3.0 V, 1.08 V, -40 C, resistors and capacitors wcs) and fast (ff, 3.6 V, 1.32 V, 105 C, bcs), with 20 fixed-seed mismatch samples at each process for the trim rows. Its transistor rows simulate the extracted cp_bias, cp_core and cp_ota and the schematics of cp_pfd, cp_gatefilter and cp_lf, with the estimated wire loads between blocks that spice/cplf.spice holds. The model rows come from the Python model, fitted at each corner to block simulations of the same run, the logic rows from cp_ctrl in Icarus, and the flow rows from cp_ctrl routed in the kit's stock OpenROAD flow. signoff/cp_core.toml, cp_ota.toml and cp_bias.toml give each drawn block its DRC, LVS and extraction verdicts and one row on the block alone.

Each lock run ends once every REF to FB offset has stayed within 50 ps, half the row's tolerance, for 1.5 us, and its settle time is read up to that end. A switch holds VCTRL at its start value through the operating point, which is found by gmin stepping without a first direct iteration, because at the slow corner the usual operating point failed and its transient fallback left the pump's gate lines far from their level. A run that stalls in ngspice ("timestep too small") is run again with a tighter reltol and then with first-order integration, which the bench does by itself and says in its output. The capture row reads the charge with the tester holding VCTRL at 1.5 V, because a pulse of most of a period drops up to 2 V across the filter resistor. The powerup rows judge the 3.5 us after the RANGE step, while the gate lines are still charging, and the longer window is recorded below. Each trim die starts from cp_ctrl's reset state (RANGE 0, TRIM 0 from blank fuses, normal mode), so its first reading drifts past the 0.05 % limit and is taken again 40 us later, which the trim bench prints as retries.

## Model

pump/model.py predicts the pump from parameters that the `model` bench fits, at each corner of a sign-off run, to block simulations: cp_bias alone for the master currents by range code, cp_core with its gate filters alone for the output-to-master ratio against VCTRL, cp_ota alone for offset and Gm, a short transient of cp_pfd alone for pulse width, overlap and skew, cp_core switched by bench pulses for injection and feedthrough, an .ac of cp_lf for the filter impedance and a .noise run for the white and flicker parts of each source and gate line. The model picks its trim code as the tester does, from the same fits made at 27 C and 3.3 V with the corner's process, and predicts at the corner with that code. It is then compared with the transistors in two ways that the fit never saw: its UP and DN currents against whole-path operating points (UP-only and DN-only at VCTRL 0.6, 1.5 and 2.4 V and between the sweep's points at RANGE 4, UP at TRIM 0, 8 and 15, and both at RANGE 1 and 7 from 1.525 to 1.975 V, 36 points), and its signed net charge per cycle against a 20-cycle whole-path transient at zero phase error with the same code (row model_charge, within 2 fC). 
In that run the model's pump current lay within 0.61, 0.73 and 0.69 % of the 36 whole-path points at fast, slow and typ, and its signed net charge within 0.38, 0.30 and 0.41 fC of the 20-cycle transient. The in-band phase noise is -92.2 dBc/Hz at typ with both sources on and -111.5 dBc/Hz in lock (conduction fraction 0.0117). The datasheet's model table gives the spur, both phase-noise figures, the net charge and the noise at every corner.

The spur is the net charge as an impulse train into the filter impedance at fref, through Kvco = 50 MHz/V: 20 log10(Kvco Q |Z(fref)|). The in-band phase noise is the current noise times 2 pi N / Icp. With both sources held on, as in the .noise estimate, it is an upper bound. In lock each source conducts only for the reset pulse, so the locked figure scales the noise power by the conduction fraction (the pulse width from the PFD fit times fref). That scaling holds for the white parts, and the gate-line parts, which lie far below fref, scale by its square, so the locked figure is an upper estimate too. Its charge against phase offset holds only the share that the lagging steering node takes back, which gives about 1 % where the linearity bench, which also sees the finite edges, gives 3 %. The planted fault model_trim_lines_swapped (the core instance of the top cell takes TRMB2 and TRMB3 in the wrong order) moves the whole-path UP current by 6.25 % at TRIM 8, which the block fit does not see, and fails model_agreement.

## Control logic

cp_ctrl (rtl/cp_ctrl.sv) carries each CONTROL word from the bus clock domain into the REF domain through a two-flop toggle synchroniser, holds it until an acknowledge toggle has come back through a second synchroniser, and stalls further writes until then. The self-checking testbench tb/cp_ctrl_tb.sv runs it in Icarus against a reference model of the register and its timing: every field, bursts of writes 20 ns, one REF period and two REF periods apart at eight bus-to-REF clock ratios, writes with REF stopped, reset in the middle of a write, and the trim procedure's own write sequence, which `python3 -m pump.logicbench` takes from pump/trim.py. The replay of the trim procedure starts from a reset with blank fuses and REF stopped, starts REF for each write, polls STATUS within the procedure's own limit of 64 reads and stops REF after each PINS read. tb/cp_ctrl_reset_tb.sv counts unknown outputs while reset is held (with REF running and no bus clock edge yet, and after the first bus clock edges) and after its release. Until the bus domain leaves reset, the TRIM pins and the TRIM field of CONTROL show the fuse inputs themselves. In the clean-clone run the testbench made 181642 checks with no failure, and the reset test found no unknown output in 243 checks. The planted fault ack_before_second_flop (the REF domain takes the request from the first synchroniser flop) gives 26872 failures.

flow/run.py takes cp_ctrl through the kit's stock OpenROAD flow on one core, at 100 MHz on the bus clock and 16.368 MHz on REF, repairs it at the slow and fast corners of the standard cells, and times the routed block at each corner with a 5 % derate. In the clean-clone run of c03fefb it routed with no violation and gave 0.431 ns of worst setup slack and 0.129 ns of worst hold slack on a die of 14963 um2.

![cp_ctrl layout](doc/cp_ctrl_layout.png)

## Records

The record targets run on the schematic of every block, and every record below was made before cp_bias and cp_ota were drawn and before the equalising load on DN was removed from cp_pfd; they are run again, in one pass, once the whole macro is drawn. `make crossings` (doc/records/crossings.txt) runs each block's shortest bench, the trim, the sweep, the start-up and the net charge at eight crossings of the specification's ranges that no locked corner holds, the list in pump/records.py: ff at 105 C, 3.0 V and 1.08 V with bcs passives; ss at 105 C, 3.6 V and 1.32 V with wcs passives; sf and fs at -40 C and at 105 C, each with 3.0 V, 1.08 V and typical passives; ff at 105 C, 3.6 V and 1.32 V with wcs passives; and ss at -40 C, 3.0 V and 1.08 V with bcs passives. The other crossings of the specification's ranges were not run, among them ss at 105 C with 3.0 V and 1.08 V, ss at -40 C with 3.6 V, ff at -40 C with either supply, typical transistors at either end of temperature or supply, and VDD and VDDL at opposite ends of their ranges. At the eight, no run failed: the trim residual is at most 0.18 %, the mismatch over VCTRL at most 0.60 % (fs, 105 C, 3.0 V, at 2.4 V), the start-up at most 48.7 us, the noise at most 23.8 pA/rtHz and the net charge at most 9.31 fC (ff with res and cap wcs). Before the steering switches were widened (UP from 10 to 20 um, DN from 5 to 10 um), the sweep gave 3.44 % at fs, 105 C, 3.0 V and VCTRL = 2.4 V, over the specification's 3 %, and the OTA offset reached +2.04 mV at sf, 105 C, 3.0 V and 0.6 V (doc/design_notes.rst). The OTA record (`make ota-crossings`, doc/records/ota_crossings.txt) now gives an offset of at most 0.98 mV at the locked corners and 1.69 mV at the eight crossings (fs, 105 C, 3.0 V, at 2.4 V), within the 2 mV of the OTA budget.

`make pfd` (doc/records/pfd_corners.txt) runs the PFD block bench, now loaded as the drawn core and the top cell's wire estimate load it (40 fF on UP and UPB, 39 fF on DN and DNB). The record was made with the earlier loads of 74 and 49 fF and the equalising load on DN, and was not run again (signoff/pending). At slow and fast it gives 0.70 and 0.34 ns of full-current overlap, no truth-table error and 244 and 677 mV of static margin, and the REF to UP delay exceeds the FB to DN delay by 3.2 and 6.5 ps. Its whole run at typ lost its operating point (ngspice's transient fallback stopped at its first time point) and is recorded as failed; the zero-offset part at typ, in the mismatch samples, ran. The UP/UPB skew reaches 17.5 ps and the DN/DNB skew 14.8 ps at sf, 105 C, against the 10 ps skew share of the net-charge budget (signoff/pending). Over ten mismatch samples at typ the UP minus DN width has a sigma of 4.84 ps and a mean of +8.8 ps, part of which follows the order in which the two halves are instantiated (doc/design_notes.rst).

`make currents` (doc/records/pump_currents.txt) holds the trimmed UP and DN currents at RANGE 4 within 0.32 % of their value at 1.5 V from 0.6 to 2.4 V at typ, slow and fast. `make rangespan` (doc/records/range_span_slow.txt) gives the usable range at the slow corner at every code, from 0.35 to 2.70 V at RANGE 1 to 0.48 to 2.38 V at RANGE 7. The range code sets the pump current within 1 % of 100 uA a code at every corner (doc/records/range_codes.txt). The trim step is 6.24 uA, 1.56 % of the nominal current, with a DNL under 0.001 LSB, and code 8 gives the DN current within 0.15 % (doc/records/trim_codes.txt, typ). These two were made on an earlier PFD, OTA and steering switch, whose single-source test modes carry the pump current through the same sources and cascodes, and were not run again.

Over 20 fixed-seed mismatch samples, each trimmed first, the net charge per cycle at zero phase error was at most 10.08 fC at typ (mean -3.93, sigma 2.49 fC) and 9.00 fC at slow (mean -0.34, sigma 4.28 fC), against the 15 fC design aim and the specification's 30 fC (`make netcharge-samples`, doc/records/netcharge_samples.txt). With the first FB edge 0.75 of a period late, the loop locks from VCTRL = 0.6 V and 2.4 V in 9.36 and 15.10 us at typ and 16.32 and 20.60 us at slow (`make acquisition`, doc/records/acquisition.txt). After the RANGE step from 0 to 4 with the clocks running, VX leaves VCTRL by at most 95.4 mV at typ and 64.3 mV at slow in the first microseconds and by at most 2.3 and 1.9 mV from 10 us on, and the VDD current, averaged over each reference period, settles within 2 % of its final 1000 and 989 uA after 42.7 and 45.9 us (`make powerup-window`, doc/records/powerup_window.txt). These three records were made with the 10 um UP steering switches of an earlier core and were not run again; a run of the netcharge samples on the present core was started and stopped unfinished for lack of time.

## Layout

Four blocks are drawn, each by a short klayout.db script of its own in layout/ from the kit's PCells with explicit wires, and each has a configuration of kind analog that gives its DRC, LVS and extraction verdicts and a row on the block alone. The whole-path rows simulate their extraction (capacitance only) with the parallel units merged back into one device each, and dummies shorted on one net left out, as LVS leaves them. cp_pfd, cp_gatefilter and cp_lf are still schematics. The areas are those of the clean-clone run of 12af8f6.

| Block | Drawn as | Area | Row on the block alone |
|---|---|---|---|
| cp_core | PMOS and NMOS common-centroid arrays | 88.1 by 106.7 um | UP against DN current over VCTRL 0.6 to 2.4 V |
| cp_bias | the reference diode and the coded legs of sets a, b and c in one common-centroid array | 160 by 81 um | master currents at RANGE 1, 4 and 7 against 12.5 uA a code |
| cp_ota | common-centroid and interdigitated rows with dummies | 91.0 by 162.9 um | phase margin in unity gain, loaded by the core as placed |

![cp_core layout](doc/cp_core_layout.png)

cp_core (layout/cp_core.py) holds the UP master, the fixed part and the four trim legs in one PMOS common-centroid array of 4 rows by 20 units (8 units of master, 56 fixed, legs of 1, 2, 4 and 8), the DN master and sink in one NMOS array of 4 rows by 18 units, a full-height dummy at each end of every array, the cascodes beside the arrays and the steering pairs next to OUT and VX. Each steering switch is two fingers on either side of the shared VX strip, 20 um wide in the UP pair and 10 um in the DN pair. Its extracted wiring adds 41 fF to SU and 20 fF to SD, and the whole SU node is 130 fF at typical, against the 0.3 pF steering-node budget. The planted layout fault layout_trim_unit_on_fixed (the 1-unit trim leg's drain on the fixed part) is caught by LVS.

![cp_bias layout](doc/cp_bias_layout.png)

cp_bias (layout/cp_bias.py) places the reference diode (8 units) and the legs a and b of the UP and DN master feeds (2, 4 and 8 units each) and c of the cascode bias (1, 2 and 4) in one NMOS array of 4 rows by 11 units of 4/2 um, mirrored about both axes, so that every leg of set a has its leg of set b in the mirror position and both feeds keep the reference's centroid at every range code. The PMOS turn of the DN master (Xpd and Xpo) is interleaved between dummies. The planted layout fault layout_bias_a1_on_b1 (one unit of leg a1 on the drain track of b1) is caught by LVS.

![cp_ota layout](doc/cp_ota_layout.png)

cp_ota (layout/cp_ota.py) draws each input pair as one row sharing its tail strip, 20 + 20 fingers for the PMOS pair and 16 + 16 for the NMOS pair, ordered so that both devices of a pair have equal first and second moments, with the INP and INN risers on opposite sides at equal length (43.6 and 44.8 um). The mirror, the folding sources, the feeds and the cascodes stand in rows of their own in the same anti-symmetric order, with a dummy at each end of every row. Substrate ties run across the block below the mirror, between its two rows, between the NMOS cascodes and the input pair, and under the n-well, with columns at both sides, so that each part of every N+ active lies within the 20 um of the kit's rule LU.b of a tie.

## Use

| Command | What it does |
|---|---|
| `make` | draws and extracts every drawn block, trims 20 fixed-seed mismatch samples at typ, then runs the whole-path lock at typ, and prints their figures (about 14 minutes on 8 cores, estimated from the run above: about 2 minutes of layout, extraction and the 20 trim samples 8 at a time, and 9.7 to 14 minutes of lock run at typ; not timed as one command) |
| `make layout` | draws every block that has a script layout/cp_*.py into build/gds (KLayout and the kit's PCells) |
| `make extract` | extracts each drawn block with `signoff extract` and merges its parallel units (layout/merge_units.py) into build/extracted/BLOCK_units.spice, the netlists that the whole-path rows simulate |
| `make plot` | redraws doc/BLOCK_layout.png of every drawn block from its GDS (layout/plot.py) |
| `make latchup` | measures, in each drawn block, each part of every N+ active outside the n-well against the 20 um of the kit's rule LU.b to a substrate tie (layout/latchup.py); the kit's deck, which signoff runs, passes a shape once any part of it is within reach |
| `make check` | the pytest cases, the layouts and their extraction, the latch-up reach of `make latchup`, then `signoff run` on every configuration in signoff/, the drawn blocks first, as CI runs it |
| `make trimcodes` | records the UP current at all 16 trim codes (doc/records/trim_codes.txt) |
| `make rangecodes` | records IUP and IDN at RANGE 1, 4 and 7 at typ, slow and fast (doc/records/range_codes.txt) |
| `make rangespan` | records the usable VCTRL range at RANGE 1 to 7 at the slow corner (doc/records/range_span_slow.txt) |
| `make currents` | records the trimmed UP and DN currents against VCTRL at typ, slow and fast (doc/records/pump_currents.txt) |
| `make logic` | runs the cp_ctrl testbench and reset test in Icarus (pump/logicbench.py) into build/logic |
| `make flow` | takes cp_ctrl through the OpenROAD flow into build/flow and prints its violations, slack and area (flow/run.py) |
| `make flow-plot` | redraws doc/cp_ctrl_layout.png from the routed GDS (flow/plot.py) |
| `make plots RUN=build/signoff/cplf LABEL="..."` | redraws the datasheet's plots in doc/plots/, its generated tables and the README's results table from a sign-off run, the block configurations' runs beside it and the records (doc/plots.py) |
| `make crossings` | runs each block's shortest bench, the sweep and the net charge at eight crossings of the specification's ranges that no locked corner holds, listed in Records; the other crossings are not run (doc/records/crossings.txt) |
| `make pfd` | runs the cp_pfd block bench at typ, slow and fast, over ten mismatch samples at typ, and its zero-offset part at the eight crossings of `make crossings` (doc/records/pfd_corners.txt) |
| `make acquisition` | runs the lock bench from VCTRL 0.6 V and 2.4 V with the first FB edge 0.75 of a period late, at typ and slow (doc/records/acquisition.txt) |
| `make netcharge-samples` | runs the netcharge bench on fixed-seed mismatch samples at typ and slow, 20 of each unless `RECORD_SAMPLES` says otherwise (doc/records/netcharge_samples.txt) |
| `make ota-crossings` | runs the OTA bench at VCTRL 0.6, 1.5 and 2.4 V at the locked corners and at the eight crossings of `make crossings`, and records the offset, DC loop gain and phase margin (doc/records/ota_crossings.txt) |
| `make powerup-window` | runs the powerup step with the clocks running to 80 us at typ and slow, and records the worst abs(VX - VCTRL) and the settle time of the VDD current (doc/records/powerup_window.txt) |

The record targets run on the schematic of every block, with `RECORD_JOBS` ngspice runs at once (4 by default). `.ci/run` installs pytest and numpy, checks that every tool below is there, and runs `make check`, with an empty HOME if need be.

The project needs `signoff`, the sign-off command installed on the machine, together with ngspice 45 with OSDI, KLayout with its Python module, Magic and Netgen (which `signoff` runs for DRC, LVS and extraction), Icarus Verilog, Yosys, OpenROAD and OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3.11 with numpy and pytest (matplotlib for `make plots`), and the IHP SG13G2 kit under `$PDK_ROOT`. The last line of `signoff run` decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending, with its reason.

## Layout of the sources

| Path | Contents |
|---|---|
| rtl/ | cp_ctrl, the control logic, in SystemVerilog |
| tb/ | the Icarus testbench of cp_ctrl and its reset test |
| flow/ | the OpenROAD flow configuration, constraints and script of cp_ctrl, and its layout plot |
| spice/ | one subcircuit a block (cp_pfd, cp_bias, cp_core, cp_gatefilter, cp_ota, cp_lf) and the top cplf, which only wires them and holds the estimated wire loads between them |
| layout/ | one klayout.db script a drawn block (cp_core, cp_bias, cp_ota), their shared drawing primitives (layout/draw.py), the plot script and the merge of the extracted units |
| benches/ | plain ngspice decks (linearity, ota, noise, supply, range, powerup, pfd_hold, and core for the drawn core alone), the bench model of the VCO, and benches/command/, the bodies of the command benches and of the model's block fixtures |
| benches/blocks/ | block benches used while designing the OTA and the PFD |
| pump/ | the trim procedure, the runner of the logic benches, the ngspice driver, the deck builder, the measurements, the command benches (`python3 -m pump.bench NAME`), the model of the pump (pump/model.py) and its bench (`python3 -m pump.modelbench`), and the record targets (pump/records.py) |
| signoff/ | the sign-off configurations (cplf.toml for the whole macro, one for each drawn block), the locked limits and the pending list |
| tests/ | pytest cases, test inputs in tests/cases/ and planted faults in tests/faults/ |
| doc/ | the datasheet with its plots and their generator (doc/plots.py), the design review, the design notes, recorded runs (doc/records) and the layout plots |
