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

Every figure below comes from one clean-clone run of `.ci/run` (`signoff run signoff/cplf.toml` and `signoff run signoff/cp_core.toml`, commit 773c288, 25.4 minutes on 8 threads). The whole-path rows simulate the extracted cp_core (Magic, capacitance only, with its parallel units merged back into one device each) and the schematics of the other blocks. Trim rows hold 20 fixed-seed mismatch samples at each process, and the other rows are nominal. The corners are typ (tt, 3.3 V, 1.2 V, 27 C), slow (ss, 3.0 V, 1.08 V, -40 C, resistor and capacitor wcs) and fast (ff, 3.6 V, 1.32 V, 105 C, bcs).

| Row | Limit | typ | slow | fast |
|---|---|---|---|---|
| UP/DN mismatch after trim, worst of 20 samples (trim) | 1 % | 0.73 % | 0.76 % | 0.76 % |
| mismatch over VCTRL 0.6 to 2.4 V (sweep) | 3 % | 0.29 % | 0.68 % | 0.33 % |
| net charge per cycle at zero phase error (netcharge) | 30 fC | 2.1 fC | 0.7 fC | 3.1 fC |
| phase linearity, +-50 ps to +-2 ns (linearity) | 10 % | 3.2 % | 2.3 % | 4.2 % |
| charge against offset at +-20, +-40, +-55 ns, sign included, VCTRL held (capture, own row) | 10 % | 4.1 % | 3.2 % | 4.6 % |
| OTA loop phase margin, worst of 0.6, 1.5, 2.4 V (ota) | 55 deg min | 75.9 deg | 76.6 deg | 74.6 deg |
| output current noise at 100 kHz, .noise estimate (noise) | 50 pA/rtHz | 22.9 | 21.4 | 23.8 |
| VDD / VDDL current, locked (supply) | 1.4 mA / 50 uA | 1.00 mA / 4.3 uA | | |
| lock time from 100 mV off lock (lock) | 15 us | 9.7 us | 12.1 us | 7.6 us |
| start-up after the supply ramp, VCTRL held at 1.5 V (startup) | 100 us | 44.0 us | 49.5 us | 37.3 us |
| IUP and IDN at RANGE 1, 4, 7 against 100 uA a code (range, own row) | 3 % | 0.76 % | 0.74 % | 0.83 % |
| VX within 10 mV of VCTRL after RANGE 0 to 4 with the clocks running (powerup, own row) | 100 us | 0.14 us | 0.15 us | 0.11 us |
| VDD current at RANGE 0 with the clocks running (powerup, own row) | 1 uA | 0.14 uA | 0.12 uA | 0.19 uA |
| drawn core alone, UP against DN over 0.6 to 2.4 V (core, cp_core.toml) | 3 % | 0.29 % | 0.67 % | 0.33 % |

The net charge sits far inside the 15 fC design aim at every corner. Each lock run ends once every REF to FB offset has stayed within 50 ps, half the row's tolerance, for 1.5 us (at 12.75, 16.25 and 9.75 us here), and its settle time is read up to that end. A run that stalls in ngspice ("timestep too small") is run again with a tighter reltol and then with first-order integration, which the bench does by itself and says in its output; no lock run stalled in this run, and 9 of the 60 trim runs ran one transient again. The capture row reads the charge with the tester holding VCTRL at 1.5 V, because a pulse of most of a period drops up to 2 V across the filter resistor. Its remaining error comes from the dump node, which the OTA cannot hold during the unequal part of such a pulse (doc/design_notes.rst). VCTRL moves by 20, 15 and 7 mV at typ, slow and fast when RANGE steps from 0 to 4 with the clocks running.

The range code sets the pump current within 1 % of 100 uA a code at every corner (doc/records/range_codes.txt, schematic; the range row reads each current as an operating point). The trim step is 6.24 uA, 1.56 % of the nominal current, with a DNL under 0.001 LSB, and code 8 gives the DN current within 0.15 % (doc/records/trim_codes.txt, schematic, typ). At RANGE 7 and the slow corner the current stays within 1 % of its value at 1.5 V from 0.59 to 2.06 V (doc/records/range7_slow.txt). The PFD's block figures at each corner and its UP minus DN width over ten mismatch samples (6.81 ps sigma) are in doc/records/pfd_corners.txt.

The run above took 25.4 minutes, and two later clean-clone runs with the same figures took 24.8 and 28.6 minutes, within the 30 minutes that CI aims at. The slow-corner lock run sets the length (19 to 21 minutes from 6 to 7 minutes in), so a machine twice as slow on that bench would need about 45 to 50 minutes; this stands in signoff/pending, and doc/design_notes.rst lists what was tried.

The whole path acquires lock from either end of the VCTRL range with the first FB edge 0.75 of a period late: from 0.6 V and 2.4 V in 14.0 and 12.5 us at typ and in 28.6 and 17.7 us at slow (doc/records/acquisition.txt, schematic). The net charge over 20 fixed-seed mismatch samples, each trimmed first, is at worst 10.6 fC at typ and 11.0 fC at slow, inside the 15 fC design aim (doc/records/netcharge_samples.txt, schematic). The crossings of the specification's ranges that no locked corner holds pass every bench that was run there, the whole-path net charge among them (9.1 fC at worst; doc/records/crossings.txt, schematic).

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
| `make crossings` | runs each block's shortest bench at the crossings of the specification's ranges that no locked corner holds (doc/records/crossings.txt) |
| `make pfd` | runs the cp_pfd block bench at typ, slow and fast, over ten mismatch samples at typ, and its zero-offset part at the crossings (doc/records/pfd_corners.txt) |
| `make acquisition` | runs the lock bench from VCTRL 0.6 V and 2.4 V with the first FB edge 0.75 of a period late, at typ and slow (doc/records/acquisition.txt) |
| `make netcharge-samples` | runs the netcharge bench on 20 fixed-seed mismatch samples at typ and slow (doc/records/netcharge_samples.txt) |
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
