Design review
=============

The plan was reviewed before any circuit was designed, by reading the requirements and the plan and working concrete cases through it by hand and with small loop models. No circuit was simulated for the review. Every fix below is part of the plan that the circuits follow, and no limit was eased. Each row names the bench or test that covers it; the sign-off configuration is signoff/cplf.toml.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR-1
     - Net charge at zero phase error at the slow corner. The code found at 27 C leaves 2 % UP/DN error, the overlap can reach 1.5 ns, both steering nodes step by Vos + dI/Gm on every pulse, and skew and injection remain: 36 to 51 fC against the 30 fC limit.
     - risks net_charge
     - Aim of 15 fC at every corner. Full-current overlap 0.3 to 0.8 ns, steering nodes at most 0.3 pF, OTA Gm at least 1.5 mS with systematic offset within 2 mV, REF/FB and UP/DN skew within 10 ps, and cascoded bias chains so that the UP/DN ratio moves at most 1 % after trim.
     - netcharge at every corner, printing vx_minus_vctrl_mv and up_minus_dn_ua beside charge_fc. sweep prints mismatch_at_1v5_pct for the drift after trim.
   * - DR-2
     - Lock at the slow corner (R and C 10 % high) settles in 12.4 us with no net charge, but a DN-heavy residual of -22 fC adds a static offset on the side of the tail and gives 15 us. A start with the first FB edge 30 ns late gives 16.4 us.
     - risks lock
     - The 15 fC aim of DR-1. The lock bench starts both filter capacitors and VX at 1.40 V, with the PFD cleared and the first REF and FB edges at 10 ns.
     - lock at every corner
   * - DR-3
     - Noise. The gate-line filter resistor reaches the output as gm sqrt(4kT / (tau C)) / (2 pi f). 10 pF with 1 Mohm gives 65 pA/rtHz a line, about 100 pA/rtHz in all against 50.
     - risks noise_100k
     - Each gate line carries at least 150 pF (MOS capacitance under MIM) with 73 kohm of rppd, a corner of 13 kHz at typical.
     - noise at every corner, printing the share of the two gate-line resistors
   * - DR-4
     - Start-up with clocks running never settles within 2 % of the supply current, at TRIM = 8 VX - VCTRL is about 13 mV, and a 110 us clocked run takes about an hour a corner.
     - risks startup and the CI time
     - REF and FB are held low so that the currents are steady and the run takes long steps. The bench runs at the trimmed code to 150 us.
     - startup at every corner
   * - DR-5
     - Phase linearity. During the unequal part of a pulse VX is held only by its decoupling capacitor, and the lagging node takes Cd / (C_VX + Cd) of the charge back. 1 pF with 5 pF gives 17 % at +-50 ps.
     - risks phase_linearity
     - VX carries 10.6 pF of MIM, more than 30 times a steering node. The figure divides by the UP or DN current read in the same run.
     - linearity at every corner, printing the VX deviation at zero offset
   * - DR-6
     - Trim after a test-mode change. The idle source's gate line is kicked when it is turned off and on, and settles with a time constant of 8 to 16 us. A reading 1 us after the change reads UP 3 % high and the search picks the wrong code.
     - risks trim_mismatch and the production trim
     - Every reading is a transient through the 1 kohm pin sources, taken 80 us after the change and refused if it drifts by more than 0.05 % over its last 10 us. One ngspice process per die.
     - trim at every corner and sample; tests/test_trim.py refuses a drifting reading
   * - DR-7
     - Codes 5 to 7 at the slow corner lose headroom, because the saturation voltage grows as the square root of the code. Code 7 holds UP only up to about 2.25 V and DN only down to 0.75 V.
     - minor
     - Code 4 is sized for 0.6 to 2.4 V at the slow corner. The datasheet states the usable range at codes 5 to 7.
     - make rangespan (doc/records/range_span_slow.txt), stated in the datasheet
   * - DR-8
     - The configuration of kind models has no DRC, LVS or extraction check, so a drawn core would get no layout verdict.
     - blocks sign-off if left
     - The core's layout key in signoff/cplf.toml switches every row to the extracted core, and a second configuration of kind analog, signoff/cp_core.toml, gives its DRC, LVS and extraction verdicts.
     - signoff run of signoff/cp_core.toml in CI, with the DRC, LVS and extraction verdicts
   * - DR-9
     - Trim DAC units. In units of the master the fixed part is 7.04 and the legs 0.12 to 0.96, so one array would need 246 units.
     - minor
     - One LSB unit is 1/8 of the master. The master is 8 units, the fixed part 56 and the legs 1, 2, 4 and 8, so the step is 1/64 of nominal (1.5625 %, 0.04 LSB from 1.5 %) and code 8 gives exactly 64 units.
     - trim rows; make trimcodes, recorded in doc/records

A second reading of the plan, again without simulation, found two faults in the control logic. Both became rules for cp_ctrl and the trim procedure, and each now has its test.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR-10
     - The tester writes TRIM, RANGE and the test mode through the register port of cp_ctrl, whose new word reaches the pins only on a REF falling edge. The trim procedure runs with no clock, so after reset the pins keep RANGE = 0 and normal mode. Both readings are then near zero, the formula gives TRIM = 8 and 0 % mismatch, and an untrimmed die passes.
     - risks the production trim
     - REF must run during every control write of the trim, and the procedure confirms that the word has reached the pins before it measures. The procedure already refuses any settled reading more than 25 % from nominal, so a die that never took the word fails trim instead of passing.
     - tests/test_trim.py (a tester that never acknowledges, one that acknowledges with the old word, REF stopped during a write, a reading far from nominal); the logic bench replays the procedure's writes through cp_ctrl and checks the pins after each
   * - DR-11
     - The two-flop toggle synchroniser has no acknowledge. Two writes 20 ns apart from a 100 MHz bus flip the toggle twice between REF edges, so neither reaches the pins. Writes one or two REF periods apart can change the word while it is captured and put a mixed code on the pins.
     - risks the control logic
     - An acknowledge toggle returns to the bus domain, the word is held until it arrives, and further writes stall. The logic bench writes back to back at several clock ratios.
     - logic bench (tb/cp_ctrl_tb.sv): bursts of writes 20 ns, one REF period and two REF periods apart at eight bus-to-REF clock ratios, writes with REF stopped, reset during a write; row logic_bench, and the planted fault ack_before_second_flop

Review of the first cut
-----------------------

The first whole-path circuits were read again as a designer would, with two short whole-path runs at typical (charge per cycle at large phase offsets, and operating points at every range code). The four findings below were repaired in the circuits, and each has a bench case. Eight crossings of the specification's ranges that no locked corner holds were run once as well; they are listed after the table, with the crossings that were not run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR-12
     - The PFD cell was a clock-gated latch. QB was a NAND of CLK and arm, so Q fell with CLK although no reset had come. With REF leading FB by 40 ns the detector gave -8.0 pC per cycle where a phase-frequency detector gives +15.4 pC, so it was linear over half a period only, reversed its sign beyond, and had no frequency memory.
     - major
     - True edge-triggered flip-flops with D high and an asynchronous clear. The reset delay, the test-mode gating and the shifters are kept, and the cell went from 162 to 118 transistors.
     - capture row of signoff/cplf.toml (charge per cycle at +-20, +-40 and +-55 ns with its sign, VCTRL held by the tester); acquisition from 0.6 V and 2.4 V with the first FB edge 0.75 period late (make acquisition, doc/records/acquisition.txt); benches/blocks/pfd.sp with offsets to +-55 ns and a 2 ns FB pulse
   * - DR-13
     - The coded reference legs of cp_bias ran at a drain voltage that moved with the code (0.195 V at code 1, in triode, to 0.431 V at code 7) against 0.849 V on the reference diode. The pump gave 90.9 uA at code 1, 385 uA at code 4 and 682 uA at code 7.
     - moderate
     - A cascode of the same density sits on the reference diode and on every coded leg, all with their gates at the IREF node, so every leg's drain lies within 26 mV of the diode's at every code and corner. The legs are switched at their cascode gates, so no switch carries leg current.
     - range_current row of signoff/cplf.toml (IUP and IDN at codes 1, 4 and 7 within 3 % of 100 uA times the code, every corner)
   * - DR-14
     - At RANGE = 0 the nodes VX, ASUM, BSUM, PDG, PDC, POC, VBO and the OTA's inner nodes were held only by off devices, and no operating point converged. The control logic resets to RANGE = 0, so every power-up is a step from 0 to 4 with REF running.
     - moderate
     - Every node of cp_bias and cp_ota has a defined level when EN is low, and the OTA output is tied to its input so that VX stays at VCTRL. The PFD is held in reset while EN is low, so its shifters stay still and the step to RANGE 4 starts from the cleared state.
     - powerup rows of signoff/cplf.toml (RANGE 0 with the clocks running, then a step to 4: settle time and VDD current at RANGE 0), every corner
   * - DR-15
     - The PFD's UP/DN delay mismatch was 6.4 ps sigma in a 10-seed run, against 10 ps of skew in the net-charge budget, and netcharge runs nominal only.
     - risks net_charge
     - The edge-triggered PFD first gave 26.5 ps sigma of UP width minus DN width in ten block-bench samples, because its slow reset edge turned threshold mismatch into timing. Its reset delay now sits in a NAND stack followed by an inverter that gives both clear devices a sharp edge, which gives 6.81 ps. The netcharge bench, which each sample runs after its own trim, carries a 1 Tohm node shunt, without which one slow sample found no operating point.
     - make pfd (doc/records/pfd_corners.txt); make netcharge-samples (doc/records/netcharge_samples.txt, schematic): 20 samples at typ and slow, worst 10.08 fC at typ and 9.00 fC at slow against the 15 fC design aim and the specification's 30 fC (run again with the PFD keeper and the OTA handover; 10.57 and 11.01 fC before)

Each block's shortest bench was also run at eight crossings of the specification's ranges that no locked corner holds (``make crossings``, doc/records/crossings.txt, schematic): ff at 105 C, 3.0 V and 1.08 V with bcs passives; ss at 105 C, 3.6 V and 1.32 V with wcs passives; sf and fs at -40 C and at 105 C, each with 3.0 V, 1.08 V and typical passives; ff at 105 C, 3.6 V and 1.32 V with wcs passives; and ss at -40 C, 3.0 V and 1.08 V with bcs passives. The other crossings of the specification's ranges were not run, among them ss at 105 C with 3.0 V and 1.08 V, ss at -40 C with 3.6 V, ff at -40 C with either supply, typical transistors at either end of temperature or supply, and VDD and VDDL at opposite ends of their ranges; the figures below hold for the eight alone. The PFD block bench ran at the same crossings while it was designed.

The first run found two failures, both in the benches rather than the circuits. At sf, -40 C, 3.0 V the start-up bench never brought VX within 10 mV of VCTRL, because VCTRL had discharged to about 60 mV through the PMOS drain junctions while VDD was at 0 V. The tester force on VCTRL now ramps with the supplies, and that crossing settles in 45.1 us. The range bench stalled with "timestep too small" at a test-mode change at ff and sf, 105 C, 3.0 V. It then integrated with first-order Gear, and read 0.63 % and 0.71 % there; it now reads each current as an operating point.

A run on the NAND-reset PFD with both bench repairs lost only the OTA reading at ff, 105 C, 3.0 V, whose operating point failed as at the fast corner (doc/design_notes.rst). The run after the OTA bench got its shunt failed nowhere, and so did the last run, with the range currents read as operating points and the netcharge bench added at every crossing (the record as committed). There the OTA margin is 74.4 degrees at worst, the noise 23.8 pA/rtHz, the trim residual 0.16 %, the range current 0.83 %, the start-up 48.7 us and the net charge 9.07 fC (ff with res and cap wcs). The PFD block bench gives 12.2 ps of UP/UPB skew at sf, 105 C, 3.0 V (12.05 ps with the NOR reset), against 10 ps of skew in the net-charge budget; the whole-path net charge at that crossing is 1.84 fC. The skew stands open in signoff/pending.

The record was run again with the PFD keeper of DR-16, the OTA handover of DR-17 and the sweep bench at every crossing. No run failed. The OTA margin is 74.1 degrees at worst, the noise 23.8 pA/rtHz, the trim residual 0.16 %, the range current 0.83 %, the start-up 48.7 us and the net charge 8.79 fC (ff with res and cap wcs). The sweep gives 3.44 % of UP/DN mismatch at 2.4 V at fs, 105 C, 3.0 V, over the specification's 3 %, because the core's UP cascode leaves saturation there (DR-17); this stands open in signoff/pending as core-headroom-hot-top, with the OTA offsets of ``make ota-crossings`` (doc/records/ota_crossings.txt).

Review of the drawn core
------------------------

The landed circuits, benches, records and a clean-clone sign-off run were read again as a designer would, with six short runs outside the project: cp_pfd alone with its clocks held high at ff and fs, 105 C; the static shifters ramped slowly at sf, -40 C; the OTA bench at the slow corner; a RANGE step with the clocks held low to 100 us at slow; and the noise bench with every contribution printed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR-16
     - The arm node of each PFD flip-flop was dynamic. After a reset with its clock still high no device held it, and at ff, 105 C, 3.6 V and 1.32 V, with REF and FB held high, both flip-flops set with no clock edge every 2.6 us. A reference gated high or a divider stopped high would give pump pulses, and the detector would lose its frequency memory.
     - moderate
     - A weak clock-gated NMOS ties arm to Q, so arm is held low while the clock is high and the flip-flop is cleared, and the device is off through the precharge and once the flip-flop has set. Reset delay, overlap, skew and dead zone stay inside their budgets (make pfd, doc/records/pfd_corners.txt).
     - pfd_hold row of signoff/cplf.toml: cp_pfd alone, both clocks held high for 20 us after a reset, then each held high while the other runs; UP and DN edges with no clock edge within 5 ns before them, 0 at every corner. Whole-path records run again on the new cell: make netcharge-samples, make acquisition, make crossings
   * - DR-17
     - OTA loop at the top of the range. At the slow corner with VCTRL = 2.4 V the DC loop gain was 32.7 dB and VX - VCTRL was -2.34 mV, against the 2 mV systematic offset of the net-charge budget. The device out of saturation is the core's UP cascode, not an OTA device: the source, the cascode and the 0.28 V drop of the VX steering switch need about 0.69 V where 0.6 V is left, so the UP source loads VX and gives 2.7 uA less than the DN sink, which the OTA carries on its NMOS pair alone.
     - minor
     - The OTA hands its PMOS tail current to the NMOS pair once the PMOS pair runs out of headroom (from about 1.65 V at slow), so its transconductance at 2.4 V rises from 1.25 to 2.05 mS and VX - VCTRL falls to -1.49 mV there. The cascode's own headroom needs wider steering switches in the drawn core and is not mended; at 105 C and 3.0 V the same shortfall gives up to -7.95 mV and 3.44 % of sweep mismatch at 2.4 V (fs), which stands in signoff/pending as core-headroom-hot-top.
     - ota_offset row of signoff/cplf.toml: the magnitude of VX - VCTRL at 0.6, 1.5 and 2.4 V within 2 mV at every corner, with the DC loop gain printed beside it
   * - DR-18
     - The powerup row ends its run 3.5 us after the RANGE step, when the VDD current is still 606 uA of its final 969 uA because the gate lines are still charging, so the row never sees the rest of the ramp.
     - minor
     - The CI row stays short, and its text and the README say which window it judges. The same step with the clocks running is recorded to 80 us.
     - make powerup-window (doc/records/powerup_window.txt, typ and slow): worst abs(VX - VCTRL) and the settle time of the VDD current, averaged over each reference period
   * - DR-19
     - signoff starts rows in the order that the locked file lists them, and the lock runs came after the trim samples and the short benches, so the slow lock run started 11 minutes into a clean-clone run.
     - minor
     - The locked file now lists the longest runs first. The slow lock run's own length, about 20 minutes on one quiet thread and more beside seven other runs, still sets the length of a whole run.
     - a clean-clone .ci/run, its length in signoff/pending and the README

Review of the built specification
---------------------------------

The built macro, its model, control logic, flow, records and datasheet were read again as a designer would, with the logic benches, two logic cases of the review's own, two trim runs from the reset state at tt and ss, and the model against the netcharge bench on two fixed-seed mismatch samples at the slow corner. Each finding below was repaired with the bench case beside it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR-20
     - The model picked its trim code at the corner's own temperature and supply, where the tester trims at 27 C and 3.3 V. On a mismatch sample at slow it took code 9 where the tester took 8 and predicted +0.6 fC of net charge where the netcharge bench gave -4.6 fC. The agreement row compared only at TRIM 8 and RANGE 4, on points that the ratio fit itself took (0.003 %).
     - moderate
     - The model bench fits the master currents and the ratio curves a second time at 27 C and 3.3 V with the corner's process and mismatch draw, picks the code there by the tester's rule, and predicts at the corner with that code. The whole-path comparison takes 36 operating points: UP at TRIM 0, 8 and 15 and DN, at VCTRL 0.6, 1.5 and 2.4 V and at 0.625, 1.525 and 2.375 V between the sweep's points, and both at RANGE 1 and 7 at 1.525, 1.775 and 1.975 V. A 20-cycle whole-path transient at zero phase error, with the same code, is compared with the model's signed net charge.
     - model_agreement over the wider set; model_charge, a row of the project's own, within 2 fC at every corner; tests/test_model_bench.py
   * - DR-21
     - The in-band phase noise was given only as the bound with both sources held on.
     - minor
     - The model bench also prints the conduction fraction (pulse width times fref) and the phase noise with the noise power scaled by it, and the datasheet gives both.
     - model bench figures conduction_fraction and pll_phase_noise_locked_dbc_hz
   * - DR-22
     - cp_ctrl's TRIM pins and the TRIM field of CONTROL were unknown while reset was held and the bus clock had not yet run.
     - minor
     - Until the bus domain leaves reset, both show fuse_trim itself.
     - logic_reset: every output checked while reset is held, with REF running and no bus clock edge, and after the first and second bus clock edges (six unknowns before the fix, none after)
   * - DR-23
     - The transistor trim run started every die from a settled RANGE 4, TRIM 8 operating point, which the tester never sees, so the drift retry was never taken in CI.
     - minor
     - Each die starts from cp_ctrl's reset state (RANGE 0, TRIM 0 from blank fuses, normal mode). The first reading drifts past 0.05 % and is taken again 40 us later.
     - trim rows, with the number of readings taken again printed as retries
   * - DR-24
     - The logic bench's replay of the trim procedure polled STATUS up to 200 times where the procedure allows 64, and kept REF running across every word.
     - minor
     - The replay takes the procedure's own poll limit from pump/trim.py, starts from a reset with blank fuses and REF stopped, starts REF for each write and stops it after each PINS read for the reading.
     - logic_bench (trim replay case)
   * - DR-25
     - The README no longer opened with its results, and some texts had fallen behind the circuit: the steering switch widths, the datasheet's TRIM formula, the unnamed current of the range table, records made on older circuits, and the whole `make pfd` run at typ, which lost its operating point.
     - minor
     - The README opens with the IP, its diagram and a results table that doc/plots.py writes from a clean-clone run. The texts follow the circuit: TRIM gives (56 + TRIM) / 64 of nominal and the range table names the DN current. The records that the drawn macro changes are run again once the whole macro is drawn, and until then the README and the datasheet say which circuit made them.
     - README and datasheet. ``make pfd`` was not run again on the present cp_pfd (signoff/pending, pfd-record)
   * - DR-26
     - cp_pfd's 19.4 fF on DN and DNB was sized for steering switches that loaded the lines with 60 and 40 fF, and the switches are now 20 and 10 um wide.
     - minor
     - The drawn core loads UP and UPB with 15.0 fF and DN and DNB with 14.2 fF at typ, a difference under the smallest MIM, so the equalising capacitors were removed and the PFD fixtures take the core's load and the top cell's 25 fF wire estimate (40 and 39 fF). A drawn detector with both outputs from one node met the skew share at the locked corners (at most 4.82 ps) but moved the whole path's phase linearity over its limit at fast, so it was not kept, and the skew stays open with the figures of the schematic.
     - pfd_hold and the model's PFD fixture at every corner; signoff/pending (pfd-skew, cp_pfd-drawn); doc/design_notes.rst
   * - DR-27
     - `make` on a fresh clone failed, because the trim and lock runs simulate build/extracted/cp_core_units.spice, which only `make extract` or `make check` built.
     - moderate
     - `make trim` and `make lock` draw and extract every drawn block first, and the README says what `make` runs and how long it takes.
     - `make` from a fresh clone with an empty HOME, its length in the README
