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
