# luff-pump

luff-pump is a trimmed charge pump and loop filter hard macro for the 1.571 GHz core-clock PLL of an application processor, on IHP SG13G2. A PFD on the 1.2 V rail compares the 16.368 MHz reference with the VCO divided by 96. Its UP and DN pulses are level-shifted to 3.3 V and steer two cascoded current sources either into the control node VCTRL or into a dump node VX, which a folded-cascode OTA holds at VCTRL. The sources therefore never leave saturation, and a switch edge moves only the small charge of the difference between VX and VCTRL. A 4-bit DAC in the UP source is set on the tester so that the UP current equals the DN current on every die. The loop filter (700 pF in series with 5 kohm, and 50 pF) is part of the macro.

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

Every figure in the table below comes from one clean-clone run of `.ci/run` (`signoff run signoff/cplf.toml` and `signoff run signoff/cp_core.toml`, commit 745e41e) on an otherwise idle machine, which took 30.0 minutes on 8 threads, 27.6 of them in the cplf rows; a second clean-clone run, of 665d6ed (a change of the record code and the docs only), took 27.5 minutes and gave the same figures. The slow linearity run took 21 minutes of it and the slow lock run 17 with its trim; every figure read the same, to the digits shown, as in the earlier run of 04cc2fd on the same circuits; the slow sweep moved from 0.6786 to 0.6774 % with the sweep bench's new node shunt. The transistor rows simulate the extracted cp_core (Magic, capacitance only, with its parallel units merged back into one device each) and the schematics of the other blocks. The model rows come from the Python model, fitted at each corner to block simulations of the same run. Trim rows hold 20 fixed-seed mismatch samples at each process, and the other rows are nominal. The corners are typ (tt, 3.3 V, 1.2 V, 27 C), slow (ss, 3.0 V, 1.08 V, -40 C, resistor and capacitor wcs) and fast (ff, 3.6 V, 1.32 V, 105 C, bcs).

| Row | Limit | typ | slow | fast | Bench and netlist |
|---|---|---|---|---|---|
| UP/DN mismatch after trim, worst of 20 samples | 1 % | 0.75 % | 0.74 % | 0.78 % | trim, extracted core |
| mismatch over VCTRL 0.6 to 2.4 V | 3 % | 0.29 % | 0.68 % | 0.33 % | sweep, extracted core |
| net charge per cycle at zero phase error | 30 fC | 2.0 fC | 0.7 fC | 3.0 fC | netcharge, extracted core |
| phase linearity, +-50 ps to +-2 ns | 10 % | 2.9 % | 2.9 % | 3.4 % | linearity, extracted core |
| OTA loop phase margin, worst of 0.6, 1.5, 2.4 V | 55 deg min | 72.0 deg | 74.9 deg | 73.5 deg | ota, extracted core |
| output current noise at 100 kHz, .noise estimate | 50 pA/rtHz | 22.9 | 21.4 | 23.8 | noise, extracted core |
| VDD current, locked | 1.4 mA | 1.00 mA |  |  | supply, extracted core |
| VDDL current, locked | 50 uA | 4.4 uA |  |  | supply, extracted core |
| lock time from 100 mV off lock | 15 us | 9.7 us | 11.9 us | 7.6 us | lock, extracted core |
| start-up after the supply ramp | 100 us | 44.0 us | 49.5 us | 37.3 us | startup, extracted core |
| model against transistors on pump current | 3 % | 0.003 % | 0.006 % | 0.003 % | model, fitted to block runs against a whole-path run on the extracted core |
| reference spur (stretch, printed only) | -60 dBc | -95.1 dBc | -102.3 dBc | -92.1 dBc | model |
| charge against offset at +-20, +-40, +-55 ns, VCTRL held (own row) | 10 % | 4.1 % | 3.3 % | 4.6 % | linearity, extracted core |
| OTA offset, worst of 0.6, 1.5, 2.4 V (own row) | 2 mV | 0.78 mV | 1.49 mV | 0.94 mV | ota, extracted core |
| IUP and IDN at RANGE 1, 4, 7 against 100 uA a code (own row) | 3 % | 0.76 % | 0.74 % | 0.83 % | range, extracted core |
| PFD edges with no clock edge behind them, clocks held high (own row) | 0 | 0 | 0 | 0 | pfd_hold, cp_pfd schematic |
| VX within 10 mV of VCTRL in the 3.5 us after RANGE 0 to 4, clocks running (own row) | 100 us | 0.15 us | 0.16 us | 0.13 us | powerup, extracted core |
| VDD current at RANGE 0 with the clocks running (own row) | 1 uA | 0.14 uA | 0.12 uA | 0.20 uA | powerup, extracted core |
| drawn core alone, UP against DN over 0.6 to 2.4 V (row core_range_mismatch of signoff/cp_core.toml) | 3 % | 0.29 % | 0.67 % | 0.33 % | core, extracted core |

The net charge sits far inside the 15 fC design aim at every corner. Each lock run ends once every REF to FB offset has stayed within 50 ps, half the row's tolerance, for 1.5 us (at 12.5, 15.75, 9.5 us here), and its settle time is read up to that end. A switch holds VCTRL at its start value through the operating point, which is found by gmin stepping without a first direct iteration, because at the slow corner the usual operating point failed and its transient fallback left the pump's gate lines far from their level. A run that stalls in ngspice ("timestep too small") is run again with a tighter reltol and then with first-order integration, which the bench does by itself and says in its output. The capture row reads the charge with the tester holding VCTRL at 1.5 V, because a pulse of most of a period drops up to 2 V across the filter resistor. The powerup rows judge the 3.5 us after the RANGE step, while the gate lines are still charging; the longer window is recorded below.

## Model

pump/model.py predicts the pump from parameters that the `model` bench fits, at each corner of a sign-off run, to block simulations: cp_bias alone for the master currents by range code, cp_core with its gate filters alone for the output-to-master ratio against VCTRL, cp_ota alone for offset and Gm, a short transient of cp_pfd alone for pulse width, overlap and skew, cp_core switched by bench pulses for injection and feedthrough, an .ac of cp_lf for the filter impedance and a .noise run for the white and flicker parts of each source and gate line. It then compares its UP and DN currents with a whole-path run on transistors (UP-only and DN-only at VCTRL 0.6, 1.5 and 2.4 V) that the fit never saw. The figures below come from the model in the clean-clone run named above.

| Figure (model) | typ | slow | fast |
|---|---|---|---|
| pump current against the whole path, worst of six points | 0.003 % | 0.006 % | 0.003 % |
| net charge per cycle at zero phase error | -1.81 fC | -0.87 fC | -2.29 fC |
| of which mismatch over the overlap / steering nodes / skew / injection (fC) | -0.47 / -0.09 / +0.38 / -1.63 | -0.54 / -0.07 / +0.40 / -0.66 | -0.43 / -0.10 / +0.36 / -2.12 |
| filter impedance at fref | 194 ohm | 177 ohm | 216 ohm |
| reference spur | -95.1 dBc | -102.3 dBc | -92.1 dBc |
| output current noise at 100 kHz | 23.1 pA/rtHz | 21.5 pA/rtHz | 23.9 pA/rtHz |
| pump's in-band phase noise at the PLL output | -92.2 dBc/Hz | -92.8 dBc/Hz | -91.9 dBc/Hz |

The spur is the net charge as an impulse train into the filter impedance at fref, through Kvco = 50 MHz/V: 20 log10(Kvco Q |Z(fref)|). The in-band phase noise is the current noise times 2 pi N / Icp, with both sources held on as in the .noise estimate, so it is an upper bound for a pump that conducts for under a nanosecond a cycle. The model's net charge lies within 0.8 fC of the netcharge bench's figure at every corner (-1.96, -0.68 and -3.04 fC signed in the same run), with the same sign. Its charge against phase offset holds only the share that the lagging steering node takes back, which gives about 1 % where the linearity bench, which also sees the finite edges, gives 3 %. The planted fault model_trim_lines_swapped (the core instance of the top cell takes TRMB2 and TRMB3 in the wrong order) moves the whole-path UP current by 6.25 % at TRIM 8, which the block fit does not see, and fails model_agreement.

## Records

The record targets run on the schematic of every block. `make pfd` (doc/records/pfd_corners.txt) gives the PFD with its keeper at 0.48, 0.73 and 0.38 ns of full-current overlap and 0.86, 5.40 and 3.58 ps of UP/UPB skew at typ, slow and fast, with no truth-table error and 450, 244 and 677 mV of static margin. At the crossings of the specification's ranges the skew is at most 10.08 ps (fs, -40 C, 3.0 V), against the 10 ps skew share of the net-charge budget, which stands in signoff/pending. Over ten mismatch samples at typ the UP minus DN width has a sigma of 4.77 ps; its mean of +7.1 ps follows the order in which the two halves are instantiated and not the circuit (doc/design_notes.rst).

The whole-path records were run again on the new PFD and OTA on an otherwise idle machine, all on the schematic of every block. Over 20 fixed-seed mismatch samples, each trimmed first, the net charge per cycle at zero phase error is at most 10.08 fC at typ (mean -3.93, sigma 2.49 fC) and 9.00 fC at slow (mean -0.34, sigma 4.28 fC), against the 15 fC design aim and the specification's 30 fC (`make netcharge-samples`, doc/records/netcharge_samples.txt). Its first run lost one slow sample, whose sweep found no operating point at 0.89 V; the sweep bench now carries the same 1 Tohm node shunt as the netcharge bench, and the record was run again whole (doc/design_notes.rst). With the first FB edge 0.75 of a period late, the loop locks from VCTRL = 0.6 V and 2.4 V in 9.36 and 15.10 us at typ and 16.32 and 20.60 us at slow (`make acquisition`, doc/records/acquisition.txt). After the RANGE step from 0 to 4 with the clocks running, VX leaves VCTRL by at most 95.4 mV at typ and 64.3 mV at slow in the first microseconds and by at most 2.3 and 1.9 mV from 10 us on, and the VDD current, averaged over each reference period, settles within 2 % of its final 1000 and 989 uA after 42.7 and 45.9 us (`make powerup-window`, doc/records/powerup_window.txt). At the eight crossings no run failed (`make crossings`, doc/records/crossings.txt): the trim residual is at most 0.16 %, the noise 23.8 pA/rtHz, the start-up 48.7 us and the net charge 8.79 fC (ff with res and cap wcs), but the sweep gives 3.44 % of UP/DN mismatch at 2.4 V at fs, 105 C, 3.0 V (1.58 % at sf, 105 C), over the specification's 3 %. The OTA record (`make ota-crossings`, doc/records/ota_crossings.txt) gives an offset of at most 1.42 mV at the locked corners on the schematic core, and -7.95 mV at fs, 105 C, 3.0 V at 2.4 V.

The range code sets the pump current within 1 % of 100 uA a code at every corner (doc/records/range_codes.txt). The trim step is 6.24 uA, 1.56 % of the nominal current, with a DNL under 0.001 LSB, and code 8 gives the DN current within 0.15 % (doc/records/trim_codes.txt, typ). At RANGE 7 and the slow corner the current stays within 1 % of its value at 1.5 V from 0.59 to 2.06 V (doc/records/range7_slow.txt). These three were made on the previous PFD and OTA and were not run again, because their readings are operating points in the single-source test modes, where neither the flip-flops nor the OTA carry the pump current.

At 105 C and VDD = 3.0 V the core's UP cascode leaves saturation at VCTRL = 2.4 V, because the source, the cascode and the VX steering switch need more than the 0.6 V left. With the core as load the OTA then holds VX only within -7.95 mV of VCTRL at fs, and the sweep bench gives 3.44 % of mismatch at 2.4 V there (doc/records/ota_crossings.txt and crossings.txt, schematic), against the specification's 3 %. The locked corners meet both rows, and the repair, wider steering switches in the drawn core, stands open in signoff/pending.

## Layout

![cp_core layout](doc/cp_core_layout.png)

cp_core is drawn by layout/cp_core.py from the kit's PCells: the UP master, the fixed part and the four trim legs in one PMOS common-centroid array of 4 rows by 20 units (8 units of master, 56 fixed, legs of 1, 2, 4 and 8), the DN master and sink in one NMOS array of 4 rows by 18 units, a full-height dummy at each end of every array, the cascodes beside the arrays and the steering pairs next to OUT and VX. The gate-line filters and the VX capacitor are in cp_gatefilter, which stays a schematic. In the clean-clone run the core had no DRC violation in the kit's KLayout deck, matched its schematic in LVS (24 devices and 22 ports), and covers 9392 um2 (88.0 by 106.7 um). Its extracted wiring adds 39 fF to SU and 19 fF to SD, against the 0.3 pF steering-node budget. The planted layout fault (the 1-unit trim leg's drain on the fixed part) was caught by LVS.

## Use

| Command | What it does |
|---|---|
| `make` | trims the typical die and runs the whole-path lock at the typical corner, and prints their figures |
| `make layout` | draws cp_core into build/gds/cp_core.gds (layout/cp_core.py, KLayout and the kit's PCells) |
| `make extract` | extracts the drawn core with `signoff extract` and merges its parallel units (layout/merge_units.py) into the netlist that the whole-path rows simulate |
| `make plot` | redraws doc/cp_core_layout.png from the GDS (layout/plot.py) |
| `make check` | the pytest cases, the layout and its extraction, then `signoff run` on signoff/cplf.toml and on signoff/cp_core.toml, as CI runs it |
| `make trimcodes` | records the UP current at all 16 trim codes (doc/records/trim_codes.txt) |
| `make rangecodes` | records IUP and IDN at RANGE 1, 4 and 7 at typ, slow and fast (doc/records/range_codes.txt) |
| `make range7` | records the usable VCTRL range at RANGE 7 at the slow corner (doc/records/range7_slow.txt) |
| `make crossings` | runs each block's shortest bench, the sweep and the net charge at the crossings of the specification's ranges that no locked corner holds (doc/records/crossings.txt) |
| `make pfd` | runs the cp_pfd block bench at typ, slow and fast, over ten mismatch samples at typ, and its zero-offset part at the crossings (doc/records/pfd_corners.txt) |
| `make acquisition` | runs the lock bench from VCTRL 0.6 V and 2.4 V with the first FB edge 0.75 of a period late, at typ and slow (doc/records/acquisition.txt) |
| `make netcharge-samples` | runs the netcharge bench on fixed-seed mismatch samples at typ and slow, 20 of each unless `RECORD_SAMPLES` says otherwise (doc/records/netcharge_samples.txt) |
| `make ota-crossings` | runs the OTA bench at VCTRL 0.6, 1.5 and 2.4 V at the locked corners and at the crossings, and records the offset, DC loop gain and phase margin (doc/records/ota_crossings.txt) |
| `make powerup-window` | runs the powerup step with the clocks running to 80 us at typ and slow, and records the worst abs(VX - VCTRL) and the settle time of the VDD current (doc/records/powerup_window.txt) |

The record targets run on the schematic of every block, with `RECORD_JOBS` ngspice runs at once (4 by default). `.ci/run` installs pytest and numpy and runs `make check`, with an empty HOME if need be.

The project needs `signoff`, the sign-off command installed on the machine, together with ngspice 45 with OSDI, KLayout with its Python module, Magic and Netgen (which `signoff` runs for DRC, LVS and extraction), Python 3 with numpy and pytest, and the IHP SG13G2 kit under `$PDK_ROOT`. The last line of `signoff run` decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending, with its reason.

## Layout of the sources

| Path | Contents |
|---|---|
| spice/ | one subcircuit a block (cp_pfd, cp_bias, cp_core, cp_gatefilter, cp_ota, cp_lf) and the top cplf, which only wires them and holds the estimated wire loads between them |
| layout/ | the klayout.db script that draws cp_core, its plot, and the merge of the extracted units |
| benches/ | plain ngspice decks (linearity, ota, noise, supply, range, powerup, pfd_hold, and core for the drawn core alone), the bench model of the VCO, and benches/command/, the bodies of the command benches and of the model's block fixtures |
| benches/blocks/ | block benches used while designing the OTA and the PFD |
| pump/ | the trim procedure, the ngspice driver, the deck builder, the measurements, the command benches (`python3 -m pump.bench NAME`), the model of the pump (pump/model.py) and its bench (`python3 -m pump.modelbench`), and the record targets (pump/records.py) |
| signoff/ | the sign-off configurations (cplf.toml for the whole macro, cp_core.toml for the drawn core), the locked limits and the pending list |
| tests/ | pytest cases, test inputs in tests/cases/ and planted faults in tests/faults/ |
| doc/ | the design review, the design notes, recorded runs (doc/records) and the layout plot |
