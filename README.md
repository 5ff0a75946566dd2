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

Every figure below comes from one run of `.ci/run` on a clean clone (`signoff run signoff/cplf.toml`, verdict SIGNOFF OPEN), on the transistor-level schematic with estimated wire loads, since no layout is drawn yet. Trim rows hold 20 fixed-seed mismatch samples at each process; the other rows are nominal. The corners are typ (tt, 3.3 V, 1.2 V, 27 C), slow (ss, 3.0 V, 1.08 V, -40 C, resistor and capacitor wcs) and fast (ff, 3.6 V, 1.32 V, 105 C, bcs).

| Row | Limit | typ | slow | fast |
|---|---|---|---|---|
| UP/DN mismatch after trim, worst of 20 samples (trim) | 1 % | 0.74 % | 0.75 % | 0.71 % |
| mismatch over VCTRL 0.6 to 2.4 V (sweep) | 3 % | 0.24 % | 0.49 % | 0.29 % |
| net charge per cycle at zero phase error (netcharge) | 30 fC | 6.9 fC | 3.5 fC | 9.1 fC |
| phase linearity, +-50 ps to +-2 ns (linearity) | 10 % | 6.3 % | 6.6 % | 7.7 % |
| OTA loop phase margin, worst of 0.6, 1.5, 2.4 V (ota) | 55 deg min | 76.1 deg | 76.8 deg | 74.9 deg |
| output current noise at 100 kHz, .noise estimate (noise) | 50 pA/rtHz | 22.5 | 20.9 | 23.4 |
| VDD / VDDL current, locked (supply) | 1.4 mA / 50 uA | 0.98 mA / 4.5 uA | | |
| lock time from 100 mV off lock (lock) | 15 us | 9.8 us | 11.7 us | 7.8 us |
| start-up after the supply ramp (startup) | 100 us | 46.3 us | 53.8 us | 39.3 us |

Before trim, the UP current at TRIM = 8 lay within 2.3 % of the DN current in every sample at typ and fast (worst of 20, from the trim logs of `signoff sim` runs). The trim step is 1/64 of the nominal current (6.0 uA at typ, doc/records/trim_codes.txt), and code 8 gives the nominal UP current. The pump current at RANGE = 4 is 385 uA at typ rather than 400 uA, because the coded reference legs run at a lower drain voltage than the reference diode; the loop figures above include that. At RANGE = 7 and the slow corner, UP stays within 1 % of its 1.5 V value up to VCTRL = 2.10 V and DN down to 0.55 V (doc/records/range7_slow.txt).

The lock run is the longest: about 12 minutes on one thread at typ, 13 at fast and 22 at slow, against the plan's 15 minutes. Its bench allows 45 minutes, and the whole sign-off run took 26 minutes on 8 cores. The Python model, the drawn core, the control logic and the datasheet are not built yet; signoff/pending lists them with every row that they carry.

## Use

| Command | What it does |
|---|---|
| `make` | trims the typical die and runs the whole-path lock at the typical corner, and prints their figures |
| `make layout` | draws cp_core into build/gds/cp_core.gds (layout/cp_core.py, KLayout and the kit's PCells) |
| `make extract` | extracts the drawn core with `signoff extract` and merges its parallel units (layout/merge_units.py) into the netlist that the whole-path rows simulate |
| `make plot` | redraws doc/cp_core_layout.png from the GDS (layout/plot.py) |
| `make check` | the pytest cases, the layout and its extraction, then `signoff run` on signoff/cplf.toml and on signoff/cp_core.toml, as CI runs it |
| `make trimcodes` | records the UP current at all 16 trim codes (doc/records/trim_codes.txt) |
| `make range7` | records the usable VCTRL range at RANGE 7 at the slow corner (doc/records/range7_slow.txt) |
| `make crossings` | runs each block's shortest bench at the crossings of the specification's ranges that no locked corner holds (doc/records/crossings.txt) |
| `make acquisition` | runs the lock bench from VCTRL 0.6 V and 2.4 V with the first FB edge 0.75 of a period late, at typ and slow (doc/records/acquisition.txt) |
| `make netcharge-samples` | runs the netcharge bench on 20 fixed-seed mismatch samples at typ and slow (doc/records/netcharge_samples.txt) |

The record targets run on the schematic of every block, with `RECORD_JOBS` ngspice runs at once (4 by default). `.ci/run` installs pytest and numpy and runs `make check`, with an empty HOME if need be.

The project needs `signoff`, the sign-off command installed on the machine, together with ngspice 45 with OSDI, KLayout with its Python module, Magic and Netgen (which `signoff` runs for DRC, LVS and extraction), Python 3 with numpy and pytest, and the IHP SG13G2 kit under `$PDK_ROOT`. The last line of `signoff run` decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending, with its reason.

## Layout of the sources

| Path | Contents |
|---|---|
| spice/ | one subcircuit a block (cp_pfd, cp_bias, cp_core, cp_gatefilter, cp_ota, cp_lf) and the top cplf, which only wires them and holds the estimated wire loads between them |
| layout/ | the klayout.db script that draws cp_core, its plot, and the merge of the extracted units |
| benches/ | plain ngspice decks (linearity, ota, noise, supply, range, powerup, and core for the drawn core alone), the bench model of the VCO, and benches/command/, the bodies of the command benches |
| benches/blocks/ | block benches used while designing the OTA and the PFD |
| pump/ | the trim procedure, the ngspice driver, the deck builder, the measurements and the command benches (`python3 -m pump.bench NAME`) |
| signoff/ | the sign-off configurations (cplf.toml for the whole macro, cp_core.toml for the drawn core), the locked limits and the pending list |
| tests/ | pytest cases, test inputs in tests/cases/ and planted faults in tests/faults/ |
| doc/ | the design review, the design notes, recorded runs (doc/records) and the layout plot |
