Design notes
============

Each entry is a failure met while the macro was designed, with its cause and the fix that was made.

Transients stalled at "timestep too small"
------------------------------------------

Whole-path transients (the supply ramp, lock, and some trim readings) stopped with "timestep too small, trouble with node vdd", at a different time in each run, although every block ran on its own. The kit's PSP models carry no iterate limiting. When a latch in the level shifters flips during a long time step, a Newton iterate overshoots to tens of volts, the model returns NaN, and ngspice retries every smaller step from that iterate until the step falls below its minimum. The node named in the message is only the first node checked. This was shown in a scratch build that clamped the iterates handed to the model to -3 to 6 V: the failures of a set of fifteen supply ramps (three corners, ramps of 7 to 13 us) went from 15 to 0. That build is not part of the project.

The benches now keep the steps short where latches flip, and step past a stall with another integration setting:

* The start-up bench uses a maximum step of 5 ns (0 of the fifteen ramps failed, against 15 of 15 with 500 ns).
* The lock and supply benches use a maximum step of 200 ps with reltol 1e-3. The supply deck, a plain deck with no rerun, stalled at 2.1 us with a 1 ns step and reltol 1e-4.
* A trim reading, and every command-bench transient, that stalls is run again with first-order Gear integration and then with trapezoidal integration. The trim log and the bench output say when this happened. At the typical corner four of the twenty trim samples needed it in one reading each.
* The linearity bench reads the UP and DN currents in one transient across a change of test mode, which runs with first-order Gear integration; its charge runs keep second order. With second order that transient stalled at the change at typical on the extracted cp_ota of the present layout, and in scratch runs of the reading alone (typical, slow and fast; test-mode edges of 2 and 20 ns at 24, 25, 25.3 and 26 us) 9 of 24 stalled with the present cp_ota and 8 of 24 with the layout that had no tie between the mirror rows. With first order none of 72 stalled on the present cp_ota (edges of 2 ns to 1 us) nor of 48 on the earlier layout, and with 2 ns edges the currents agree within 0.001 % with the second-order readings that finished.

The gate-line MOS capacitors were also split from one 100 um square into 300 squares of 10 um, which keeps them within the geometry the model is fitted for. That change alone did not remove the stalls.

VCO bench model edges
---------------------

The first VCO model formed FB as a steep function of the integrated phase (a hyperbolic tangent of a sine, then clipped ramps). ngspice sets no breakpoints on such an edge, and the lock run stalled near FB edges. FB is now a sine at the divided frequency, squared by four thin-oxide inverters inside the bench model, so its edges are tracked like those of any gate. The inverters delay FB by about 0.9 ns at typical, so the model's start time was moved 0.8 ns earlier to keep the first REF and FB edges within 1 ns of each other.

Benches that lost their own results
-----------------------------------

The linearity bench first printed zero charge at every offset. Each ``reset`` starts a new plot, so the pump currents measured before the loop, and the capacitor currents saved before it, were gone inside the loop. The currents are now kept as control variables, and the save list is given again after every ``reset``. In the same bench, ``if error > $worst`` wrote a file named after the variable, because ``>`` is a redirection in the ngspice control language; the comparison now uses ``gt``.

Thick-oxide gaps and latch-up distance in the first core layout
---------------------------------------------------------------

The first build of cp_core failed TGO.e and LU.a. Each hv PCell draws its own ThickGateOx 0.62 um past its active area, which left gaps under 0.86 um between the rows of an array, and no unit had a well tie within 20 um. One ThickGateOx box now covers the whole core. Tap strips run 2 um above the top row and below the bottom row, where a further row of units would be, so the outer units see the same active neighbours as the inner ones. A third ntap strip between the second and third PMOS row keeps every PMOS unit within 20 um of a tie.

Metal notches and small pads in the core layout
-----------------------------------------------

The second build failed four metal rules:

* M2.b and M3.b at the right VDD riser. The row tracks stopped at the riser centre while the via pads reached past it. Every track now runs to the far edge of its riser.
* M1.d. The gate contact pads were 0.26 um square (0.068 um2 against 0.09 um2). They are now 0.30 by 0.32 um.
* M1.b. A 0.26 um stub under a 0.30 um pad left 0.02 um steps, which the deck counts as notches. Stubs are now as wide as the pads.
* V1.b. The vias that tie a tap strip to its rail were 0.21 um apart. They are now 0.23 um apart.

Core row judged on the schematic of its fixtures
------------------------------------------------

The first full run of signoff/cp_core.toml failed core_range_mismatch with "cp_bias, cp_gatefilter has no layout yet". Both blocks were listed as cells with an empty layout, which makes signoff treat a row that simulates them as one whose layout is missing. The core bench now includes their subcircuits as fixtures, and cp_core is the only cell of that configuration, so the row is judged on the extracted core.

Steering-node probe in the core bench
-------------------------------------

The AC reading of the SU and SD capacitances first failed with 'RHS invalid', because the bench's save list did not hold v(xcore.su) and v(xcore.sd), and then with 'no such variable', because the second ac analysis starts a new plot and hides the first result. Both nodes are now in the save list, and each value is printed right after its own analysis.

Extracted core device count
---------------------------

Magic writes one device for every finger, including the fingers of a multi-finger PCell, so the drawn core gives 186 device lines against the 24 of its schematic. The 151 array units are one finger each because they must be interleaved. Every device that need not be interleaved is drawn with as few fingers as its shape allows: the cascodes are 64 um (PMOS) and 32 um (NMOS) fingers turned on their side, the trim switches are single fingers of 2 to 16 um, and the end dummies of each array are one finger the height of all rows. In a whole-path transient the extracted core adds about 160 PSP instances to the 300 of the schematic path.

Pump current short at low range codes
-------------------------------------

The pump gave 90.9 uA at code 1, 385 uA at code 4 and 682 uA at code 7 at typical, against 100 uA a code. The coded legs of cp_bias fed one shared cascode whose gate was VBNC, a bias that moves with the code, so the legs' drains sat at VBNC less that cascode's gate-source voltage at the summed current: 0.195 V at code 1 (in triode), 0.340 V at code 4 and 0.431 V at code 7, against 0.849 V on the reference diode. UP and DN are fed by identical legs and moved together, so no mismatch row saw it.

Each leg now has its own cascode at the density of a matching cascode stacked on the reference diode. The gate of that reference cascode is the IREF pin and biases every coded cascode, so every leg's drain sits at the diode's voltage at every code, within 26 mV (the leg cascodes see a higher drain voltage than the diode-connected one). A leg is switched at its cascode gate, and no switch carries leg current. IUP and IDN are within 0.72 % of 100 uA a code at codes 1, 4 and 7 at every corner, and the range bench keeps this as a row. The IREF pin now sits about 1.73 V above VSS at typical and 1.91 V at the slow corner, which the reference source must allow.

No operating point at range 0
-----------------------------

At RANGE = 0 the operating point failed by every method. The clamps turned the bias and the OTA off and left VX, the summing nodes of the coded legs, the PMOS turn (PDG, PDC, POC), VBO and the OTA's inner nodes held only by off devices. With IMP clamped to VDD, the core's source drain PS, its master cascode node and the unused trim legs were also between off devices. A Newton iterate on such a node runs far out and the PSP model returns NaN.

Every node of cp_bias and cp_ota now goes to the rail that turns its devices off, and VX is tied to VCTRL by a transmission gate, so the steering nodes trade charge only between equal levels while the PFD runs. IMP and IMN are no longer clamped to the rails. A 70 nA trickle through a one-unit diode holds each master gate just under threshold (IMP 0.6 V below VDD, IMN 0.53 V above VSS at typical). The core's sources then hold their drains and unused legs at the rail, and the core's cascodes, off at VBPC and VBNC, block any current. The pump also starts from the threshold rather than from the rail. The operating point converges at codes 0, 1, 4 and 7 in all four test modes at every corner, and the static VDD current at RANGE = 0 is 0.12 to 0.19 uA.

Power-down clamps gated from EN
-------------------------------

The first set of PMOS clamps was gated straight from EN. The operating point at code 1, where every clamp is off, then failed by every method at typical and slow. With any one of the OTA's three bias clamps alone it converged, but with the vbpc clamp and either NMOS bias clamp it did not. EN is held high only by a weak keeper in cp_pfd. The PMOS clamps of each block are now gated by a local inverter driven from ENB, which is pulled low by the range inputs.

Range bench stalled at a test-mode change
-----------------------------------------

The range bench stopped with "timestep too small" shortly after a change of test mode, at the fast corner with a 200 ns maximum step (and at typical with 2 us), where the mode latches in cp_pfd flip. A 50 ns maximum step served the first PFD but stalled at typical with the edge-triggered one, and 20 ns served until the NAND reset, which stalled at 425 us at typical (UP-only to DN-only at RANGE 7).

The crossed corners showed a second case, at the change from DN-only to UP-only at 255 us at ff and at sf, both at 105 C and 3.0 V. Splitting the change so that TM_DN fell 1 us before TM_UP rose stalled at the first of the two edges. Both a 10 ns maximum step and first-order Gear integration at 20 ns passed there, and gave the same currents to four digits. The readings are DC levels, so the bench now uses first-order integration and a 10 ns maximum step.

That transient of 510 us took 3 to 6 minutes a corner, and it is the bench that the planted circuit fault runs, after every other row. Each reading is now an operating point: the test modes hold the pump switches on or off whatever state the flip-flops of cp_pfd are in, and the gate-line filters set only how long the current takes to settle, not where it settles. The six operating points take 13 s a corner. At the three corners on the extracted core they gave the transient's error figure within 0.003 % (0.761, 0.736 and 0.832 % against 0.762, 0.739 and 0.833 %), and no reading moved by more than 0.15 % (DN at code 4 at the slow corner; ``signoff sim`` range at each corner).

Power-down supply current with the clocks running
-------------------------------------------------

With RANGE = 0 and REF and FB running, VDD drew 17.8 to 21.8 uA against the 1 uA row. A separate supply for cp_pfd at typical showed 19.5 uA of the 19.6 uA in its UP and DN level shifters, which switched on every reference edge whatever the range.

The pull-down of the reset inverter in cp_pfd now runs through a thick-oxide NMOS gated by EN, and a weak thick-oxide PMOS gated by EN holds the reset high while EN is low. Both flip-flops therefore stay cleared and the shifters are still. Each arm precharge runs through a thick-oxide PMOS gated by ENB, so the held reset draws no VDDL current. VDD now draws 0.138, 0.121 and 0.194 uA at typical, slow and fast with the clocks running, the same as with them held, and the step to RANGE 4 starts from the cleared state. The powerup_leakage row judges this figure.

Whole-path runs on the extracted core
-------------------------------------

With Magic's netlist of cp_core in place of the schematic, the 4 us supply transient at typical took 7.7 minutes against 4.3 on the schematic, so the slow lock run would have passed its bench time-out. The 151 array units and the cascode fingers are identical in nets, size and junction areas within each device, so ``make extract`` merges them back into one device line of m units (layout/merge_units.py) and drops the shorted dummies, keeping every wiring capacitor as Magic wrote it. signoff/cplf.toml names that netlist as the core's extraction, and signoff checks it against the schematic and against Magic's capacitance on every run. The merged netlist gave the same supply and noise figures as Magic's to four digits, in 4.3 minutes. Each schematic device keeps one mismatch draw over its whole area, as on the schematic.

Clock breakpoints in the linearity bench
----------------------------------------

The linearity bench spent 389 s of its 17 minutes, and 49,000 time points, on the 100 us transient that reads the pump currents with the clocks held low. The held clocks were pulses of zero amplitude at the reference period, and ngspice still sets a breakpoint at every edge of such a pulse. Their period is now longer than the reading, and the clocked runs that follow set the whole pulse again.

Long pulses empty the dump node
-------------------------------

At offsets of 20 ns and more the capture row fell short of the pump current times the offset, by 15.9 % at typical (-55 ns), 21.5 % at slow (+55 ns) and 17.8 % at fast in the clean-clone run on the extracted core. The sign was right at every offset. Two effects add up there.

The first is in the bench. A pulse of most of a period drives 400 uA through the 5 kohm filter resistor, so VCTRL steps by up to 2 V and leaves the 0.6 to 2.4 V range within a few cycles (at -55 ns and typical it fell from 1.5 V to 0.17 V in the 500 ns run), and the pump then works outside its range. The large offsets are now read with the tester holding VCTRL at 1.5 V through its 10 ohm, as the pump currents are, and the charge counts the tester's current as well as the capacitors'. The small offsets of the phase_linearity row still run with VCTRL free.

The second is the OTA. During the unequal part of a long pulse VX gains or loses the whole current of the idle source, of which the OTA gives about 70 uA, so VX runs towards a rail and the idle source leaves its operating point. With VCTRL held this leaves 4.1 % at typical (+20 ns), which the row allows.

A two-stage OTA was tried for it, with the folded cascode driving a class-AB output through a floating control pair, Miller compensation with nulling resistors and a current switch that keeps the summing branch at 40 uA when the NMOS pair turns off. In block benches it held VX within 0.1 mV at +-700 uA DC and within 170 mV under 700 uA pulses at the slow corner, with a loop phase margin of 70 to 94 degrees on the extracted core, and with VCTRL held it brought the +-40 and +-55 ns errors at typical within 0.03 %. Its operating point at RANGE 0 did not converge at any corner, the result moved with unrelated sizes, and no fix was found, so it was not adopted.

PFD flip-flop state at the operating point
------------------------------------------

A true flip-flop holds its output through the clock's low phase, so with REF and FB low each latch of cp_pfd has two stable states and an unstable one between them. The operating point of the block bench fell back to gmin stepping and ended in any of them: Q at 0.51 V in both halves at the slow corner, or DN set and UP cleared after an unrelated change of driver width. A flip-flop set at time zero holds its pump on until the other clock's first edge, and for ever with the clocks stopped, as in the truth-table run. A ``.nodeset`` inside the subcircuit did not help, because ngspice drops it once gmin stepping starts.

Each half now carries ``.ic v(Q)=0``, which holds Q at 0 V while the operating point of a transient is found and then releases it. The latch is also sized to favour the cleared state (a narrow PMOS and a wide NMOS in the Q inverter, a wide hold-high pair and a weak, long hold-low device). The supply-ramp run of the block bench and the start-up bench start from zero supplies, where the ``.ic`` changes nothing, and show that a ramp with the clocks low leaves both flip-flops cleared at every corner.

PFD level-shifter boost cut off too early
-----------------------------------------

In the first version the output drivers sat directly on the level-shifter nodes, and each boost was cut off by the output that follows the opposite node. That output rose as soon as the falling node fell, so the boost of the rising node stopped at 1.5 V and UPB never crossed mid-supply within the reset pulse. A predriver now sits between shifter and driver, so each boost is cut off by the output that follows its own node, after that node has risen.

Internal PFD net shorted to a pin
---------------------------------

The internal node of the TRIM3 shifter was named ``trim3``, which SPICE takes to be the pin TRIM3 because names are not case-sensitive. The shifter then drove the pin, and VDD carried 41 uA at rest. The internal nodes are now named ``trimN_high``.

PFD reset gate on the set path
------------------------------

The first reset was a NAND of the two flip-flop outputs. Its switching loaded the Q node of the flip-flop that set last, so the lagging half was slower than the leading one by 1 to 2 ps, and the +50 ps offset came out 3 ps long. Part of that was numerical: at reltol 1e-4 with a 20 ps step, one half's delay moved by up to 2 ps with the other half's activity, so the block bench now runs at reltol 1e-5. The reset gate now takes the two level-shifter inputs, each of which also carries an 8 um high-voltage gate, so the reset gate's share of the load is small.

PFD reset fighting the arm precharge
------------------------------------

At the fast corner a pulse that outlasted its own clock's high phase (offsets of 40 and 55 ns) came out 20 ps long. With the clock low, the precharge of the arm node, through a PMOS gated by the reset, stayed on while the slow reset edge rose, and fought the NMOS that clears arm. The precharge is now gated by Q, so it is off throughout a set state, and a weak PMOS driven by QB holds arm high while set.

PFD width mismatch from a slow reset edge
-----------------------------------------

The reset delay sat in a long-channel NOR that drove the arm nodes directly. Ten mismatch samples of the block bench at typical gave 26.5 ps sigma of UP width minus DN width, against 9.4 ps for the old cell with the same seeds, because the slow edge turned the threshold mismatch of each clear path into timing.

The reset is now a NAND of the two shifter inputs whose 0.15/0.9 um NMOS stack sets the delay, followed by an inverter that gives both clear devices one sharp edge. A 0.3/1.4 um stack first made DN 3.4 ps slower than UP, because the lower input of a stack is loaded more than the upper one, and the narrow stack keeps that difference under 1 ps. The arm clear device and the QB pull-up were doubled, so a clear against a high clock no longer lags one that comes after it. The same ten samples now give 6.81 ps sigma, every offset error of the block bench stays under 4.9 ps, and the full-current overlap is 0.370, 0.475 and 0.722 ns at fast, typical and slow (doc/records/pfd_corners.txt). Doubling every flip-flop device instead gave 6.37 ps but 10.3 ps of offset error, and was not kept.

UP/UPB skew set by predriver thresholds
---------------------------------------

The node that the boost pulls up lags the node that the input NMOS pulls down. Skewing the predriver thresholds to cancel that lag moved the UP/UPB skew from -17 ps to +80 ps for a small change of width, because the predriver then drove five output units with a weak edge. The predrivers are now balanced, and the boost width (2.6 um) sets the skew.

Static control lines at low VDDL
--------------------------------

Each static line of the old cp_pfd switched by an NMOS with its gate at VDDL overpowering a 0.3/1 um PMOS cross pair. At the slow corner (ss, 3.0 V, -40 C) the three-high stack of EN stopped switching 12 mV below VDDL = 1.08 V, and the other lines between 50 and 100 mV below it. EN and ENB are now a CMOS gate on the full-swing RNG outputs, and each remaining pull-down is 2 um wide against a 0.3/2 um cross pair. The block bench lowers VDDL and the pins together to find the margin, which is now 244 mV at the slow corner.

Power-up at the slow corner
---------------------------

In the clean-clone run on the extracted core, the step from RANGE 0 to 4 with the clocks running appeared to move VCTRL by 1.49 V at the slow corner, and VX did not settle. The PFD was not the cause. The bench set VCTRL and VX by initial conditions, and at the slow corner the operating point at RANGE 0 failed by every method, with the first PFD as well as the edge-triggered one. ngspice then fell back on a transient operating point, which drops every initial condition, so VCTRL and VX started at 8 mV. The 1.49 V was the distance from 1.5 V, and the OTA cannot follow VCTRL that far below its input range.

The solve is fragile rather than missing a DC path. It converged with UP, UPB, DN and DNB held by sources, without the condition on VX, or with a 1 Tohm shunt on any group of nodes, and the version without the VX condition failed again after a small change to the PFD. A switch in the bench now holds VCTRL at 1.5 V through the operating point and opens at 1 ns, and the operating point converges at every corner. The bench prints no settle time unless VCTRL starts within 10 mV of 1.5 V. The step settles in 0.148 us at slow, 0.138 us at typical and 0.112 us at fast on the extracted core. The other whole-path benches start at RANGE 4, where their initial conditions hold.

The first version of the bench printed the run's end as the settle time of an unsettled run, which met the 100 us row although nothing had settled. A run that ends unsettled prints no settle time, so its row fails.

Length of the sign-off run
--------------------------

The lock run at the slow corner sets the length of a whole sign-off run. It took 26 minutes (1576 s, with its trim) beside seven other runs on the 8-thread machine, against 12 and 13 minutes at typical and fast in the first clean-clone run. The rows of the locked limits come first in the run's queue, so this run starts only after the 60 trim runs, about 5 minutes in, and the planted fault runs after every row.

Its cost is set by the 200 ps maximum step, which gives about 380 time points a reference cycle at about three Newton iterations each, on some 280 PSP devices. The cheaper settings that were tried all failed or saved little, each on the same slow-corner deck:

* A 1 ns or 500 ps maximum step at reltol 1e-3 stalled with "timestep too small" at 1.6 us and at 17.8 us.
* A 1 ns step at reltol 1e-4 ran through in 1337 s, 10 % less, but at 7.4 iterations a time point, and its lock figure moved by 0.6 us.
* A VCO bench model built on the XSPICE square-wave oscillator, so that every FB edge is a breakpoint, stalled in its own buffer at 5.3 us and needed 490 time points a cycle against 380.
* A looser abstol (1 nA) and vntol (10 uV) saved 6 % of the iterations over the first 4 us.

The lock bench therefore kept its settings, and the power-up bench was shortened from 13 to 21 minutes a corner to 1 to 2 minutes (below). The lock runs now end once the loop has held lock, the range bench reads operating points, and a stalled command bench is first run again with a tighter reltol (below). The next clean-clone run (commit 773c288) took 25.4 minutes in all, against 52: the slow lock run took 18.8 minutes from 5.9 minutes in, and the planted fault 28 s against 365. Two later clean-clone runs took 24.8 and 28.6 minutes (31ff238 and 1ecb036; in the latter the slow lock run took 21 minutes from 6.9 minutes in). That is within the 30 minutes that CI aims at but not well inside them for a slower machine, which stands in signoff/pending.

Power-up bench run time
-----------------------

The power-up bench ran to 12 us with a 200 ps maximum step and took 13 to 21 minutes a corner. RANGE now steps at 1 us, the run ends at 4.5 us and the maximum step is 1 ns, with no stall at any corner. A run takes 65 s at typical, 130 s at slow and 81 s at fast. The power-down current is the mean over the half microsecond before the step, eight reference periods.

Start-up bench below the VCTRL range
------------------------------------

At sf, -40 C, 3.0 V the start-up bench never brought VX within 10 mV of VCTRL in its 150 us, although the supply current settled at 45.1 us. The bench set VCTRL to 1.5 V by an initial condition with VDD at 0 V, so the filter discharged through the PMOS drain junctions and the run began with VCTRL near 60 mV, below the pump's range. The OTA could not pull VX below 0.18 V there, while UP and DN differed by only 0.5 uA. The tester force on VCTRL now ramps to 1.5 V with the supplies through 10 ohm. At the same crossing the run then settled in 45.1 us with VX inside 10 mV of VCTRL throughout (schematic, trim code 8).

Rerun of a stalled lock read as a failed run
--------------------------------------------

In the first clean-clone run with the NAND reset, the lock run at the fast corner stalled at 10.09 us, and its rerun with first-order integration settled in 7.71 us. The bench had printed ngspice's own message for the stall ("Timestep too small ... simulation(s) aborted"), which signoff takes as a failed simulation, so the row had no value. The bench now prints only the time of the stall and the setting of the rerun. The rerun took 37 minutes against 8 for the stalled part, which makes the fast lock run the longest of the sign-off whenever it stalls.

Operating point of the OTA bench at the fast corner
---------------------------------------------------

In the same run the OTA bench, which holds two whole copies of the macro, found no operating point at the fast corner with VCTRL at 2.4 V (gmin stepping, source stepping and the transient fallback all failed). It had converged with the NOR reset. A 1 Tohm shunt from every node to ground (``.options rshunt=1e12``) lets it converge, and gives 74.6 degrees there. At typical and 1.5 V the shunt left the margin, the unity-gain frequency and the DC loop gain unchanged to the printed digits and moved the offset by 2 uV.

Whole-path operating points over mismatch
-----------------------------------------

The first run of ``make netcharge-samples`` on the NAND-reset PFD lost its slow sample with seed 3. The operating point of its netcharge deck failed by gmin stepping, source stepping and the transient fallback, and again under both other integration settings, although the trim and sweep runs of the same sample had converged. A scratch run of that deck with ``.options rshunt=1e12`` converged and went on. Together with the OTA bench above and the power-up bench, this makes three whole-path operating points that the NAND reset made fragile. The netcharge bench now carries the shunt (the lock bench could not, see below). With it the slow sample with seed 3 gives +7.47 fC, the typical netcharge run on the extracted core gives 2.065 fC against 2.1 fC without it, and the record completed: over 20 samples the worst net charge is 10.57 fC at typical and 11.01 fC at slow, inside the 15 fC design aim (doc/records/netcharge_samples.txt, schematic).

A node shunt that made the lock bench stall
-------------------------------------------

With ``.options rshunt=1e12`` in every whole-path bench (``signoff sim`` lock and scratch runs of its deck, extracted core), the lock run stalled with "timestep too small" at 0.561 us at the fast corner, at 1.540 us at typical, and at 1.540 us again in the fast corner's rerun with a tighter reltol; with a 1 or 3 pF load on FB in the bench's VCO model the typical run stalled at 1.14 and 0.89 us. Each stall fell a few nanoseconds after an FB edge, which, unlike a REF edge, is no breakpoint. The same typical deck ran past 1.7 us without the shunt and with a 1e15 ohm shunt. The shunt therefore stays only where an operating point needed it, the netcharge bench (the slow sample with seed 3, which now converges) and the OTA bench (no transient), and the lock, linearity and supply benches are as before.

Lock runs that end at held lock
-------------------------------

The lock bench ran every corner to 20 us, although the loop settles in 8 to 12 us, and at the fast corner it stalled near lock (10.09 us in the clean-clone run, 9.91 us in a later one), where its first-order rerun took 37 minutes. pump.bench now drives the lock transient itself: ngspice pauses it every quarter microsecond from 4 us on (``stop when``, then ``resume``), the edges so far are read, and the run ends once every REF to FB offset has stayed within 50 ps, half the row's tolerance, for 1.5 us. That is 25 reference periods and about half the slowest decay time seen (3.3 us at the slow corner); the offset envelope fell monotonically in every lock run recorded, so an offset that has stayed under half the tolerance that long does not come back over it. The settle time is still the time after which every offset stays within 100 ps up to the end of the run, and the bench prints where the run ended (run_end_us). Applied to the recorded edges of the clean-clone run, the rule ends the runs at 12.75, 16.0 and 9.75 us at typical, slow and fast with the same settle times to the last digit (9.724, 12.107 and 7.708 us). In runs of the new bench, typical settled in 9.724 us and ended at 13.0 us (with a half-microsecond test), and fast settled in 7.647 us and ended at 9.75 us without a stall (``signoff sim`` lock, extracted core).

A stalled command bench is now first run again with half its own reltol, which steps elsewhere at about 1.3 times the cost, and only then with first-order Gear and with trapezoidal integration.

A dynamic arm node in the PFD flip-flops
----------------------------------------

After a reset with its clock still high, the arm node of each flip-flop in cp_pfd was held by no device: the precharge was off because the clock was high, the set-state pull-up because QB was high, and the clear device once the reset had ended. At ff, 105 C, 3.6 V and 1.32 V, with REF and FB rising together and held high, arm leaked up and both flip-flops set with no clock edge at 2.63, 5.25 and 7.87 us, and the pfd_hold bench counted 12 edges with no clock edge behind them in 10 us (cp_pfd alone, schematic). A reference gated high or a divider stopped high would have given pump pulses every 2.6 us.

A weak NMOS keeper, gated by the clock, now ties arm to Q. While the clock is high and the flip-flop is cleared it holds arm low. Once the flip-flop has set, its source is at VDDL and it conducts nothing, and through the precharge its gate is low. It pulls on arm only for the few tens of picoseconds between a clock edge and the rise of Q, which its 2 um length keeps small. A first keeper of two stacked devices, gated by the clock and by QB, made the static-margin part of the block bench lose its operating point at VDDL = 0.75 V (typical) and 0.69 V (slow), whichever way the two devices were stacked, because the node between them was left between two off devices whenever an iterate set the flip-flop. The single device adds no node. With it, pfd_hold counts no stray edge at typ, slow and fast, and the static margin is 450 mV at typical and 244 mV at slow, as before the change.

The same bench stalled with "timestep too small" on the circuit without the keeper, at 7.9 us with a 2 ns maximum step and at 10.5 us with 0.5 ns, where the leaking latch flipped. A crash fails a row, so the bench keeps its 2 ns step, which takes about a minute a corner. With 74 fF on UP and UPB for the 20 um steering switches, the bench stalled again at the fast corner in the first clean-clone run, at 22.09 us, the second REF edge after REF starts to run. Its maximum step is now 1 ns, with which all three corners ran through (scratch signoff sim runs, about 70 s at fast).

Output skew of the PFD shifters
-------------------------------

The true and complement outputs of each level shifter are formed by paths of unlike polarity: the falling output follows its pull-down through an NMOS, a PMOS and an NMOS stage, and the rising one follows the boost through a PMOS, an NMOS and a PMOS stage. Where the PMOS devices are fast against the NMOS the rising output leads, so the skew changes sign between the sf and fs corners. At the boost width of 2.6 um it was 12.2 ps at sf, 105 C, 3.0 V and 6.8 ps at fs, 105 C.

A weak cross-coupled inverter pair between the outputs, of one and of two driver units, made it worse (26 and 36 ps at sf, 105 C, 11 and 17 ps at typical), because it slows the falling output more than the rising one. The boost width moves the skew by about 3.8 ps every 0.1 um, the same way at every corner, so it can only centre the spread. At 2.53 um the worst of the locked corners and the eight crossings is 10.08 ps (fs, -40 C), against 9.7 ps at sf, 105 C and 5.4 ps at slow (zero-offset part of the block bench). A skew inside 10 ps everywhere needs outputs derived from one node through paths of equal polarity, a new output stage that was not built.

Switching fixture of the model bench
------------------------------------

The model takes its injection and feedthrough charge from cp_core switched on its own by bench pulses. The first fixture drove the steering pairs with 50 ohm ramps copied from the cp_pfd edges and held VBPC and VBNC with stiff sources, and predicted -6.7 fC at typical against -2.07 fC from the netcharge bench. Scratch runs showed the cause. Holding VX with the real OTA moved the charge by only 0.04 fC, driving the core from cp_pfd itself gave -4.5 fC, and 20 kohm in series with the cascode bias lines gave -1.0 fC. The switching edges kick the cascode gates, and the charge depends on how stiffly cp_bias holds them. The fixture now feeds VBPC and VBNC through the output impedance of cp_bias measured at 10 MHz (13.2 kohm with 0.24 pF and 9.6 kohm with 24 fF at typical), and drives the switch lines with fast steps through the shifters' output resistance (1.6 kohm, from their edges into 60 fF) with the top cell's 25 fF wire estimates.

Integrating the forced current at 20 ps steps differed from the charge read on a capacitor by 0.4 fC, so the charge is read as the voltage change on a 50 pF hold capacitor. A cubic fit of the core's output-to-master ratio missed the UP roll-off near 2.4 V at the slow corner by 0.22 %, so the swept curve is interpolated instead. The cp_pfd fixture printed its edge times with seven digits, only 0.1 ps at 133 ns, and now prints them in picoseconds from the clock edge; its transient runs with a 100 ps maximum step, which gives the same times within 0.1 ps in 17 s instead of 42 s.

OTA offset at the top of the control range
------------------------------------------

At the slow corner with VCTRL at 2.4 V the OTA bench gave VX - VCTRL = -2.34 mV and a DC loop gain of 32.7 dB (extracted core). No OTA device had left saturation. The core's UP cascode had, with 0.037 V across it against a saturation voltage of 0.197 V, because the source, the cascode and the 0.28 V drop of the VX steering switch need about 0.69 V where 0.6 V is left. The UP source then loads VX with about 36 uS and gives 2.7 uA less than the DN sink, and the OTA carries that difference on its NMOS pair alone, since the PMOS pair is off at 2.4 V on a 3.0 V supply. A scratch run with a VX switch four times wider gave 59.5 dB and -0.90 mV with the OTA unchanged. Re-biasing the OTA's PMOS cascode gate did not move the offset and took headroom from the PMOS tail.

The OTA now keeps its transconductance at the top of the range. A PMOS switch gated by vbpc hands the PMOS tail current to the NMOS tail from about 1.65 V at slow (2.0 V at typical), and a mirror feeds the same current into the folds so that the cascodes keep their 40 uA. The NMOS pair then runs at 220 uA, with 2.05 mS against 1.25 mS at slow and 2.4 V (block bench), and the offset is -1.49 mV with at least 72 degrees of phase margin at every corner. Nothing changes at mid-range, and the OTA draws 150 uA more only at the top of the range. The switch is 0.5 um long, because a 1 um switch loaded vbpc and slowed the OTA's enable. Three earlier trials gave less: the same switch with the fold sources raised to 120 uA (-1.70 mV), wider NMOS inputs (-1.38 mV, with the mid-range unity-gain frequency 8 % higher) and a 1.5 times handover (-1.25 mV, with 29.7 MHz at ss with bcs passives).

The core's headroom is not mended. At 105 C and 3.0 V it is smaller still: with the core as load, VX - VCTRL at 2.4 V is -7.95 mV at fs, -4.03 mV at sf and -3.14 mV at ff (schematic, trim code 8), and the sweep bench gives 3.44 % of UP/DN mismatch at 2.4 V at fs, 105 C, 3.0 V, against the specification's 3 %. Wider steering switches would give the cascode its room, at the cost of steering-node capacitance and a change to the drawn core. This stands in signoff/pending.

UP minus DN width over mismatch follows the instance order
----------------------------------------------------------

With the keeper in place, the ten mismatch samples of ``make pfd`` gave a mean UP minus DN width of +7.1 ps (sigma 4.8 ps) against 1.0 ps without mismatch. Seeds 11 to 20 gave +4.7 ps (sigma 6.2 ps), and seeds 1 to 10 with the two halves of cp_pfd instantiated in the other order gave -5.2 ps (sigma 4.8 ps), so the mean follows whichever half comes first in the netlist and not the circuit (zero-offset part of the block bench, typical, scratch runs). Before the keeper, the same record gave means of +0.1 and -2.2 ps. Three hundred resistors, each with one Gaussian draw, showed no correlation between seeds 1 to 10, so the cause is not the seeding alone, and it was not found. The spread is within the 6.8 ps sigma recorded before, and the netcharge samples carry whatever the draws give.

Lock run at the slow corner that started from 4 mV
--------------------------------------------------

In the first clean-clone run with the keeper in cp_pfd, the lock row gave 20 us at the slow corner: the run had not locked by its end. Its trace began with VCTRL at 4 mV instead of 1.40 V. The operating point of the slow lock deck failed by gmin and source stepping, and ngspice's transient fallback, which succeeded, drops every initial condition. With the keeper taken out of a copy of the deck, or with the previous cp_pfd, the operating point converged; with the previous OTA and the new cp_pfd it did not. As in the power-up bench, a bench switch now holds VCTRL at the start value through the operating point and opens at 1 ns, so the run starts from 1.40 V whether or not the operating point converges (1.39998 V at the first time point in a scratch run of the slow deck, whose operating point still fell back on the transient).

The switch alone did not mend the run. In the next clean-clone run the slow lock run started from 1.3965 V but VCTRL fell to 1.29 V within a microsecond and the loop had not locked by 20 us. The transient fallback had left the gate lines far from their operating point (GPO at 2.20 V and GNO at 0.71 V, against 1.93 V and 0.93 V where the operating point converges), so both pump currents crept up with the gate-line time constant of 12 us. The keeper is not the cause by its function: with its gate tied to ground the operating point still failed, as it did with 1 um and 0.5 um long keepers, and only a minimum-length keeper, far too strong against the evaluating arm node, converged. Of five solver settings tried on the slow deck, ``noopiter`` (gmin stepping without the first direct iteration), ``rshunt=1e12`` and KLU converged, and gmin stepping or source stepping with more steps did not. The lock bench now sets ``noopiter``, which touches only the operating point, and the operating point converges at typ, slow and fast from 1.40 V and at slow from 0.6 V and 2.4 V (scratch runs of the clean-clone decks).

Record runs beside a sign-off run
---------------------------------

The record targets were started beside clean-clone sign-off runs at the lowest priority. The netcharge samples, and the netcharge runs of the crossings record, then ran past the bench's 45-minute time-out, which counts wall-clock time, although each needs about 15 minutes of one thread, and the acquisition runs at the slow corner could not end in the time left. All three records were stopped and stand in signoff/pending. Raising the records to a priority near the sign-off run's made the slow linearity run of that sign-off run pass its own 30-minute time-out instead; the linearity bench now has an hour, as the lock bench has. The records are best run on a machine that is doing nothing else. A pytest run on the fully loaded machine failed the ngspice session's time-out case, because the session's start-up counted against the one-second limit meant for the transient; the case now gives the start-up a minute and sets one second before the transient.

The first run of ``make powerup-window`` ran both 80 us transients (about 40 and 55 minutes of one thread at typ and slow) and then failed both corners: the deck wrote its trace without ``wr_singlescale`` and ``wr_vecnames``, so the file had no header and a time column before every vector, and the reader refused it. The record now sets both before ``wrdata``, and a trace that ends before the late window is refused with its own message instead of a numpy error. Run again on an otherwise idle machine, it gave both corners (doc/records/powerup_window.txt).

Sweep without an operating point in one mismatch sample
-------------------------------------------------------

The netcharge samples, run again on an otherwise idle machine with the keeper and the OTA handover, failed one sample of forty: at the slow corner, seed 4, the sweep bench that the netcharge bench runs after the trim stopped at VCTRL = 0.89 V with no operating point, with every integration fallback. The points up to 0.885 V converged and moved smoothly; at 0.889, 0.890, 0.891 and 0.895 V a fresh operating point failed as well, and at 0.8899, 0.8925 and 0.9 V it converged, so no bias point is singular. ngspice warned that the voltage across the gate filter's rppd resistors went past the model's range during the Newton steps. With ``rshunt=1e12``, as the netcharge bench already had for the same kind of failure, the sweep of that sample converged from 0.6 to 2.4 V (scratch run), and the sweep bench now sets it. The record was then run again from the start on the mended bench, together with the crossings record, which runs the same sweep.

First write after a reset of cp_ctrl
------------------------------------

The first requirement written for the logic bench said that a word reaches the pins on the third REF falling edge after its write. A first probe of cp_ctrl against that rule failed for a write made soon after reset: with the bus at 100 MHz and reset released at 100.7 ns, a write taken at 125 ns reached the pins at the fifth REF falling edge (400.1 ns) instead of the third (277.9 ns). The REF domain has its own two-flop reset synchroniser, and its flops ignore the edges before that synchroniser releases. Releasing the REF domain straight from rst_n would mend the timing, but it leaves the release of every REF flop asynchronous to REF. The synchroniser was kept, because the word still arrives whole and the acknowledge still follows it, and the rule was corrected instead: the three edges count from the later of the write and the REF domain's release. The bench checks that rule.

Status reads of the trim procedure
----------------------------------

The trim procedure first gave up after 16 reads of STATUS. When the logic bench replayed the procedure's writes with a 100 MHz bus and REF at 16.368 MHz, APPLIED took up to 18 reads at one read a bus cycle, and up to 21 in the worst phase (three REF falling edges and two bus clocks). A tester that reads on every bus cycle would have refused good dies. The procedure now allows 64 reads.

Range sweeps at the slow corner without a node shunt
----------------------------------------------------

The first run of ``make rangespan`` found no operating point in the DC sweep of benches/command/range.cir at the slow corner at RANGE 5 (VCTRL = 1.03 V) and RANGE 7 (0.94 V), and the UP sweep at RANGE 2 read 1 % low below 0.97 V. The record now adds the sweep bench's 1 Tohm node shunt to every code, and with it every code swept from 0.3 to 2.7 V and RANGE 7 gave the range that range7 had recorded (0.59 to 2.06 V, with the 10 um UP steering switches of that time). The older ``make range7`` target ran the same deck without the shunt and was retired, because the new record covers RANGE 7.

Shorter linearity and supply runs
---------------------------------

The slow linearity run was the longest single run of the sign-off run (21 minutes beside seven others). In a scratch run at typ, the charge per cycle at 0, +-50 ps and +-2 ns moved by at most 0.8 % of the pump current times the offset from the second cycle to the seventh, so the small offsets now read two cycles after a lead-in of 2.5 periods, and each run ends at 290 ns instead of 500 ns. At typ the worst error moved from 2.92 to 2.84 %. The same cut at the capture offsets (+-20 to +-55 ns) moved single errors by up to 1.8 points (-40 ns from 3.28 to 1.52 %), because VX and the gate lines are still moving after the long pulses of the first cycles, so the capture part keeps its four cycles and ends at 440 ns. The first clean-clone run with these settings took 27.5 minutes, because the supply run, which the locked rows start late, ran alone at the end for 4 minutes. Its 4 us run now ends at 2.5 us and averages over 1.5 to 2.5 us. A scratch run at typ read 1.00129 mA there against 1.00199 mA over 2 to 4 us, and 4.29 against 4.34 uA on VDDL.

A trim die in one transient was also tried: the readings of one die ran as one paused transient, with the pins altered at each pause, so that the operating point is found once. Altering a pulse source in a paused transient sets no breakpoint, and the first run stalled at the next pin change. With a flat grid source to set the breakpoints it ran through and gave the same readings to three decimals, but saved only about 3 s of 24 s a die, because each reading's transient and not its operating point sets the cost. It was not kept.

Steering switches at 105 C and 3.0 V
------------------------------------

At the crossing of the fs process, 105 C and VDD = 3.0 V, the sweep bench gave 3.44 % of UP/DN mismatch at VCTRL = 2.4 V against the specification's 3 %, and the OTA, with the core as load, held VX only within -7.95 mV of VCTRL there. The UP path has 0.6 V at 2.4 V, and its steering switch (w = 10 um, l = 0.4 um) dropped 0.31 V where the plan gave it 80 mV, so the source and its cascode left saturation. Each UP steering switch is now 20 um wide, drawn as two 10 um fingers on either side of a shared VX strip (OUT, SU, VX, SU, OUT), and drops 0.16 V there. In scratch runs on the schematic at that crossing, widths of 20 and 30 um gave 0.54 and 0.48 % of mismatch at 2.4 V, and at typical the net charge per cycle went from -5.15 fC at 10 um to -3.81 and -3.40 fC. The 20 um switch adds 14 fF of switching gate charge to each of UP and UPB, so the fixtures that load the PFD with the core (its block bench, pfd_hold and the model's PFD fixture) now carry 74 fF on those lines, and the extracted SU node grew from 123 to 130 fF at typical, against the 0.3 pF budget. The drawn core grew by 1.6 um to 88.1 by 106.7 um. In the PFD block bench the heavier UP lines slowed the UP path by 17 ps at typical, so the REF to UP delay now exceeds the FB to DN delay by about 16 ps, and the UP/UPB skew grew at the crossings where the PMOS devices are fast (17.5 ps at sf, 105 C, against 9.7 ps before). Six output-driver units on the UP half of cp_pfd in place of five, to restore the edge rate, made that skew worse (11 to 31 ps at the crossings, because the predriver was then too small for the driver), and were not kept. The whole-path net charge carries both effects and decides, so it was recorded again at the crossings.

The DN side had the same fault at the other end of the range. At sf, 105 C and 3.0 V, with the core as load, the OTA held VX within +2.04 mV of VCTRL at 0.6 V, against the 2 mV of its budget, because the DN sink and its 5 um steering switch were short of headroom. In scratch runs on the schematic at that crossing, DN switches of 7.5 and 10 um gave +0.92 and +0.68 mV. Each DN steering switch is now 10 um wide, drawn as two 5 um fingers in the same arrangement as the UP pair. It adds 9 fF of switching gate charge to DN and DNB (19 fF over the swing at 10 um), so the PFD fixtures carry 49 fF on those lines, and the extracted SD wiring grew from 18.8 to 19.7 fF. The heavier DN lines also bring the FB to DN delay closer to the REF to UP delay: 3.2 ps apart at slow and 6.5 ps at fast in the block bench, against 16 ps with the UP pair alone widened. The DN/DNB skew grew to 14.8 ps at sf, 105 C. With both pairs widened the usable range at RANGE 7 and the slow corner runs from 0.48 to 2.38 V (0.59 to 2.06 V with both pairs narrow), and the eight crossings that were run give at most 0.60 % of mismatch over VCTRL, 9.31 fC of net charge and 1.69 mV of OTA offset (make crossings and make ota-crossings). In the same make pfd run the whole block bench at typ lost its operating point, where ngspice's transient fallback stopped at its first time point, although its capacitive loads do not enter the operating point itself; the record shows that run as failed, and its cause was not looked into.

Trim pins unknown before the first bus clock
--------------------------------------------

cp_ctrl took the fuse value on bus clock edges while reset was held, so with reset asserted, REF running and the bus clock not yet started, TRIM[3:0] and the TRIM field of CONTROL were unknown in Icarus (six unknown outputs in the extended reset test). RANGE is 0 then and no current flows, but a pin that the macro reads must never be unknown. Until the bus domain leaves reset, the TRIM pins and the CONTROL field now show fuse_trim itself, and the reset test checks every output while reset is held, before and after the first bus clock edge.

A first write that needed 65 status reads
-----------------------------------------

The logic bench's replay of a die's writes, run with the procedure's own limit of 64 status reads and REF stopped after each PINS read, failed its first word: APPLIED came after 65 reads. The REF generator of the testbench was still waiting out a half period of 500 ns from the case before, which ran REF at 1 us, so the first REF edge after the restart came 366 ns late. The replay now runs REF for two periods at 16.368 MHz before the die's reset, and the first word is applied after 30 reads (five REF falling edges, two of them for the REF domain's reset synchroniser).

First cut of the cp_bias layout
-------------------------------

The first layout of cp_bias failed LVS with every coded leg open, because the array's metal-3 risers had no via onto the NMOS drain tracks. A via at each crossing mended it. The PMOS row then failed pSD.b (0.31 um), because pSD reaches 0.18 um past the active area of each device. Neighbouring PMOS devices now sit 0.32 um apart, where their pSD merges, or at least 0.68 um apart.

A block configuration that lists a schematic cell
-------------------------------------------------

The master-current row of signoff/cp_bias.toml first listed cp_gatefilter, still a schematic, beside the drawn cp_bias and cp_core, and signoff judged the row "met on the schematic", which fails a row of an analog configuration. The bench now ties the core's gate lines to IMP and IMN, which is the filter's DC state because its resistors carry no DC current, and the configuration lists only drawn cells.

Shorted dummies with a lump of junction area
--------------------------------------------

With the drawn cp_ota in the whole path, the OTA bench at typ and VCTRL = 2.4 V gave 3.56 mV of offset against 0.90 mV on the block bench. Its operating point had failed by every method, and ngspice's transient fallback had left the UP gate line 40 mV from its DC level. Magic gives the end dummies of the input rows, whose drain, gate and source all sit on the tail, the leftover junction area of the shared tail strip (0.86 mm of perimeter on one of them), and layout/merge_units.py kept them because their bulk sits on a rail. Such a dummy carries no current and LVS leaves it out. The merge now drops every device whose drain, gate and source share one net, and the whole-path operating point converges at all nine points of the OTA bench (offset 1.06 mV at worst).

The equalising load on DN
-------------------------

cp_pfd carried 19.4 fF of MIM on DN and DNB so that both halves saw one load, sized when the UP steering pair loaded its lines with about 60 fF and the DN pair with 40 fF. On the drawn core, driven with UP and UPB (and DN and DNB) in opposite directions at typ and the charge over the swing divided by the swing, the UP lines carry 15.0 fF and the DN lines 14.2 fF, wiring included (15.0 and 12.6 fF at slow, 15.2 and 15.8 fF at fast). The 0.8 fF left is under the smallest MIM that the kit draws (2.1 fF), so the equalising capacitors were removed, and the PFD fixtures (the block bench, pfd_hold and the model's PFD fixture) now load UP and UPB with 40 fF and DN and DNB with 39 fF: the core's load and the top cell's 25 fF wire estimate. The load is not linear. Up to mid-swing a rising UP sees 17.2 fF and a rising DN 10.7 fF, which no fixed capacitor represents.

A drawn detector that was not kept
----------------------------------

cp_pfd was drawn with its two halves as mirror images, equal wire from each driver to its pin (7.60 and 7.95 fF on UP and UPB) and the reset NAND's inputs at mirrored positions. On the drawn block the old output stage missed the 10 ps skew share at slow, so both outputs were taken from one node, the true one through an inverter and the complement through a transmission gate sized to its delay, with the predriver on the other shifter node kept as an equal load. Sized on the extracted block, it gave 2.25, 1.99 and 4.82 ps of skew at typ, slow and fast with the core's load and the top cell's wire estimate, and at most 8.78 ps at the sf and fs crossings, in a configuration that passed DRC, LVS and its rows. The drawn wiring on the reset loop had stretched the reset pulse to 1.6 ns, so the NAND stack was shortened from 0.9 to 0.2 um, and the boost devices were widened to 4 um because the narrow ones left the shifter node below VDD after a short pulse. In the whole path, the extracted detector moved the phase linearity at +50 ps to 11.4 % at fast and 6.4 % at typ (against 2.9 % before), and its schematic to 35.6 %, against the specification's 10 %. A met row may not be lost, so the drawn detector was not kept and cp_pfd stays a schematic (signoff/pending, cp_pfd-drawn). The skew of a stage tuned on the extracted block also depends on the line load by about 0.5 ps/fF, so it must be tuned again on the macro's own wiring.

Whole-path operating points of the wider model comparison
---------------------------------------------------------

The model's comparison with the whole path first read its 36 operating points in one ngspice session, each pin change made by altering the pin sources. At the slow corner the first point after a change of range code failed its operating point, and ngspice's transient fallback left the gate lines off their level, so UP-only at RANGE 1 and 1.025 V read -16.8 uA. A second operating point after each change, and then an order in which one pin group changes at a time, did not help, and the session stalled. The pins now change by alterparam and reset, so that the first point of each setting starts from scratch as the range bench's do. Every point near VCTRL = 1.0 V still failed after a range change at slow, as the sweep bench's did near 0.89 V, so RANGE 1 and 7 are compared at 1.525, 1.775 and 1.975 V, and RANGE 4 over the whole range (0.73 % at worst at slow).

Latch-up reach in the OTA mirror
--------------------------------

The two NMOS mirror rows of cp_ota, each about 45 um wide, had substrate ties only below and above the pair (30 um apart) and in the side columns, 37 um from their middle, so a part of each row 34 um wide lay more than the 20 um of the kit's rule LU.b from any tie. The kit's KLayout deck, which signoff runs, passes an N+ active shape once any part of it is within reach, so signoff passed the layout. A tie strip now runs between the two mirror rows, and layout/latchup.py, run by ``make check``, measures each part of the N+ active of every drawn block against the 20 um.
