Design review
=============

The plan of the macro was broken by working concrete cases through it: headroom, range, stability and
start-up at the worst corner, the enable sequence and the CPU time of the longest run. Each finding below
holds a failing case that was shown by calculation against the PDK's model files, the fix taken into the
design, and the bench or run that covers it. Where that bench has not been run yet, the line says so.
Severity is S (serious: a binding row fails) or M (moderate).

.. list-table::
   :header-rows: 1
   :widths: 5 35 4 32 24

   * - Case
     - Failing case
     - Sev.
     - Fix
     - Covered by
   * - R1
     - The untrimmed spread of ss_cold against ff_hot (ratio 1.686) needs a trim ratio of 1.6524, and 63
       steps of 0.8% give 1.6520. An R1 span from 1/sqrt(R1) gave average steps of 1.05%.
     - S
     - R1 span from the omega-squared relation, taps graded at tt, narrow res_high_po of one length.
     - trimstep and trim at every corner; clock prints f at codes 0 and 63. Corners not closed yet.
   * - R2
     - Idle group nodes between x1 and the selected tap add up to 119 fF on x1, and two steps turn negative.
     - S
     - sel_hi switches on the tap side, sel_lo on the column side, small tap switches.
     - trimstep prints the smallest step over all 64 codes.
   * - R3
     - n2 and x2 swing about 1.8 A at the lowest R1 and leave no headroom at ss_cold with A = 150 mV.
     - S
     - A of 85 to 130 mV, vmid near 0.6 V, cascoded Z outputs kept.
     - ``make headroom`` (DC sweep at ss_cold) and the n2 and x2 extremes printed by clock. Both
       conveyors' tail sources leave saturation at ss_cold (see Conveyor headroom), listed as open.
   * - R4
     - A divider tap of 7.4 kohm cannot source 45 uA of preset current, and the orbit point needs
       v2 - vmid = (1 + delta) A.
     - S
     - Preset buffer on only during pre, with vpre1 = vmid + A and vpre2 = vmid + (1 + delta) A.
     - startup prints the n1 and n2 errors at the fall of pre.
   * - R5
     - The triode loss device's square-law current offsets n2 - n1 by -10 to -14 mV and spoils duty and THD.
     - S
     - Half of n1's swing coupled onto the loss gate by a MIM divider.
     - clock prints duty and THD at three codes and the mean of n2 - n1.
   * - R6
     - A standard-Vt loss device needs more gate voltage than a 5T OTA gives at 1.62 V and -40 C.
     - S
     - nfet_01v8_lvt loss device and the smaller A.
     - amploop prints the loss-gate voltage and the OTA's output margin.
   * - R7
     - A fixed integrator start level lands 11 to 26 uS off the final loss, and the detector pole lies
       below the crossover.
     - S
     - Start level from a replica loss device against a res_high_po replica, crossover below the
       detector pole.
     - startup prints the loss-gate voltage at the fall of pre and at 4 us; amploop steps the set point.
   * - R8
     - The start-up allowance left out the delta factor, which triples the frequency error of a loss error.
     - S
     - Loss error held below 0.04 (1 - delta R1/R2)/R1.
     - startup.
   * - R9
     - Each degree of X-follower lag moves the frequency by about 3.5%; a model without it reads high.
     - S
     - X loops of high bandwidth; the lag taken into the ladder's grading; phase and Gz from AC benches.
     - stability prints each conveyor's X phase at 8 MHz and Gz. The model is not built yet.
   * - R10
     - Resistor tempco, trim residual, conveyor lag and switch resistance add to -5.35% at 1.62 V and 85 C.
     - S
     - Nearest-code trim search, lag and switch resistance kept small.
     - trim at its six supply and temperature points.
   * - R11
     - vmid carries the R1 current, and an 840 ohm follower lowers the frequency by 6.9%.
     - S
     - vmid buffer of 50 ohm or less from 6 to 11 MHz that sinks and sources 35 uA.
     - stability prints vmid's impedance at 6, 8 and 11 MHz.
   * - R12
     - A plain binary search can stop a whole step away, and window edges add a count.
     - S
     - The search keeps the nearer of the two bracketing codes.
     - trim (transistor search); the logic bench is not built yet.
   * - R13
     - The rows as first planned needed about 385 CPU-minutes.
     - S
     - trimstep as one transient stepping the code every microsecond; startup at the two end codes.
     - The wall time of the whole run, recorded in the README (787 s for the spec rows, the longest
       single run trimstep at 364 s).
   * - R14
     - A 10 uA bias source into a pulled-down diode flows in power-down.
     - M
     - A switch opens ibias in power-down, and ipd counts the ibias pin current.
     - powerdown at ff_hot.
   * - R15
     - Duty, idd and THD judged at code 32 alone miss the ends of the range.
     - M
     - clock runs codes 0, 32 and 63.
     - clock.
   * - R16
     - pre timed from en alone ends early under a slow supply ramp and is half armed after a short en pulse.
     - M
     - pre ends on ready plus 0.3 us, and the one-shot resets whenever en or ready falls.
     - Block bench of enable with the ramp and the pulse at tt. The macro variants at ss_cold and
       ff_hot are not run yet.

Second review
-------------

A second reading of the plan and the specification found three more cases. Each was taken into the
design where it held.

.. list-table::
   :header-rows: 1
   :widths: 5 35 4 32 24

   * - Case
     - Failing case
     - Sev.
     - Fix
     - Covered by
   * - C1
     - A detector that compares n1's peak with a fixed level above vmid reads n1's DC offset as amplitude.
       An error current of 2 uA at n2 lifts n1 by 38 mV at the highest R1, and at 4.5 uA the clock stops.
     - S
     - The detector is AC coupled to n1 and rides on vamp, so n1's DC level drops out. The conveyors'
       DC error at z is 0.03 uA (ccii_n) and 0.0001 uA (ccii_p) at tt.
     - startup prints n1's offset and amplitude in every mismatch sample (row amp_mismatch). The fourth
       whole run (schematic) misses it: mismatch moves n1's DC level by up to 495 mV and 2 of 24 samples
       give no clock, so the row is on the pending list.
   * - C2
     - clk can give a runt pulse when en falls during a high phase, and the comparator can pulse while
       the core is still settling after wake-up.
     - S
     - clk is held low until pre ends and released through a latch that is transparent only while the
       raw output is low; en_int stays high after en falls until clk is low.
     - pulses: four enables and disables at different clock phases (row clk_pulse), met in the fourth
       whole run (schematic) with a shortest pulse of 43.0% of the period.
   * - C3
     - U2's offset and the comparator's offset add on n2 - n1, which peaks at 68 mV at the highest R1, so
       11 mV of offset gives 44.8% or 55.2% duty, and no row judges duty under mismatch.
     - S
     - One offset budget for U2 and the comparator; duty is judged in the start-up mismatch samples.
     - startup at both end codes, 8 samples a corner (row duty_mismatch). The fourth whole run
       (schematic) misses it at 37 to 91% with 2 of 24 samples stopped, so the row is on the pending
       list.

Review of the first cut
-----------------------

The first cut was read as a designer reads it, netlists and waveforms, at single benches and one corner.
Each finding below gives the failing case, the change made and the run that now covers it, with its
figure. Figures named "whole run" are in the README, from the last whole sign-off run, on the extracted
core with the other blocks on their schematics. The others are schematic unless they say extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 30 4 33 28

   * - Case
     - Failing case
     - Sev.
     - Fix
     - Covered by
   * - F1
     - sigma(Iz) of 3.8 uA in U1 and 1.8 uA in U2 from ratioed mirrors of small low-Vt devices, and about
       10 mV of X-to-Y offset, so n1 moves by 70 to 140 mV sigma at code 63.
     - S
     - A redesign with a folded input stage, long mirrors and 1:1 copies met the matching (sigma(Ierr)
       1.26 uA, sigma(Vos) 2.05 and 2.01 mV) but its X loops crossed at only 32 to 118 MHz, and on the
       extracted core the loss it needed rose to 700 uS at code 0, so the core could not be held. It is
       recorded in the document Conveyors: X-loop bandwidth, headroom and current-gain matching, and not used. The first cut's conveyors were kept with
       their DC-only mirrors long and regular-Vt and their pair loads four times larger.
     - ccii_dc, 30 samples at tt (rows conveyor_ierr, conveyor_vos1, conveyor_vos2), whole run:
       sigma(Ierr) 2.67 uA, sigma(Vos) 4.02 and 5.23 mV, missed and listed.
   * - F2
     - The loss device at n1 referred to vmid folds the DC point, latches n1 at code 63 and pulls the
       frequency with the loss.
     - S
     - The loss device's matched twin from x1 to vmid on the same gate.
     - twin_c1_tb, code 63, tt: 2% more C1 moves f by -1.07% (direct term -1%). twin_gate_tb: with the
       gate at its ceiling n1 moves by -0.05 mV (no latch); with the gate forced +-50 mV f moves by -0.5 to
       +0.4%, against 0.3%, listed.
   * - F3
     - U2's offset goes straight into duty through n2 - n1.
     - S
     - The comparator squares x2 - n1, and its input pair is four 6/1.2 low-Vt fingers a side.
     - cmpoffset, 30 samples at tt (row comparator_offset): sigma 2.54 mV, met. duty_mismatch in the
       whole run.
   * - F4
     - The amplitude loop crosses at 0.33 to 0.40 MHz with about 12 degrees, rings at ff_hot and squegs at
       ss_cold.
     - S
     - Fast-path pairs removed; OTA from a beta multiplier whose resistor, degeneration and zero resistor
       are pieces of one res_high_po unit; output current bounded; 12 pF integrator; loss device, twin and
       replica doubled in width so that the loss every code needs lies below the OTA's ceiling.
     - amploop (row amp_loop) with a switched kit-resistor step; its crossover, margin and both
       overshoots per corner are in the whole run. Attempts in the document amp_loop: envelope overshoot after a 30% step of the amplitude set point.
   * - F5
     - vmid's flipped follower has 17.4 degrees at ss_cold and 84 ohm at 11 MHz at ff_hot.
     - S
     - 150 uA follower with three 40 um fingers, a second output slice, no capacitor at the follower's
       drain and a larger outer zero resistor.
     - stability at three corners (rows stability and vmid_impedance), whole run: every loop 46.2
       degrees or more and vmid at most 32.4 ohm from 6 to 11 MHz, both met.
   * - F6
     - The trim search read 12 periods from 1.5 us of a 4 us run, before the clock had settled.
     - S
     - The transistor search is retired. The trim bench searches on the model's table with the
       SystemVerilog search, then runs the macro at the returned code for 10 us and reads whole periods of
       the last 4 us, refusing a run whose two 2 us halves differ by more than 0.1%.
     - tests/test_trim.py (a drifting or stopped clock is refused); trim prints the code at every corner
       in the whole run.
   * - F7
     - Ten mutants of the measurement and search code passed the tests.
     - S
     - Synthetic waveforms in tests/cases run through the functions that print each figure.
     - ``make mutants``: 17 of 17 mutants caught (the ten of the review, the two of them on the search now
       aimed at the trim bench, a threshold taken from the clock's peak, and six on the trim bench's error,
       drift and conditions).
   * - F8
     - Select edges of zero width in the sweep, and a behavioural source in amploop.
     - S
     - The trim-step sweep is now an AC sweep of the core at every code, so no PWL edges remain; amploop
       steps its set point through a switched kit-resistor divider with 200 ps edges.
     - A reading of benches/core.sp and benches/amploop.sp.
   * - F9
     - Steps follow the ladder's capacitance (0.69 to 0.95%), and the range sits off centre.
     - S
     - R1 at every code is fitted on the extracted core's natural frequency (tools/fit_r1_ladder.py,
       three iterations at tt), for steps of 0.775%.
     - trimstep at three corners (row trim_step), whole run.
   * - F10
     - trim_vt misses through the switches and the X lag.
     - S
     - Switches at the vmid end sized for about 110 ohm; the X loops were not made faster (see F1).
     - trim at its six supply and temperature points (row trim_vt), whole run.
   * - F11
     - Both input-pair tails leave saturation at ss_cold.
     - S
     - Tails biased from a wide local diode at low current density.
     - ``make headroom`` at ss_cold over the code-0 orbit: least margin 28.5 mV in ccii_n and -50.0 mV
       in ccii_p (before: -67.6 and -142.3 mV), against 100 mV, listed.
   * - F12
     - Duty taken at half the clock's peak, idd over 3 us, the README's tt figure for a row that misses
       elsewhere.
     - M
     - Thresholds at the corner's vdd/2, idd over whole periods at every code, worst figures in the
       README.
     - tests of clock, startup, trimstep and pulses on synthetic waveforms.
   * - F13
     - .ci/run installed into the system Python.
     - M
     - A virtual environment under build/.
     - .ci/run in a clean clone with HOME empty.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 4 33 28

   * - Case
     - Failing case
     - Sev.
     - Fix
     - Covered by
   * - G1
     - Sensing the selected tap on xs adds the force path's capacitance to C2 and stops the core.
     - S
     - No Kelvin sense; tap switches 8 um and column switches 32 um at the vmid end.
     - trimstep and trim_vt, whole run.
   * - G2
     - An AC-coupled loss element needs 20 pF or more.
     - S
     - The twin (see F2).
     - twin_gate_tb and twin_c1_tb (F2).
   * - G3
     - The start-up loss budget is out of reach without the twin.
     - S
     - The twin, and the replica start level set for code 32 at tt.
     - startup at every corner and sample, whole run.
   * - G4
     - 0.75% steps with three free codes at each end do not cover the range.
     - S
     - Steps of 0.775% fitted per code on the extracted core.
     - trimstep and the codes that trim prints, whole run.
   * - G5
     - The supply current overruns with the repairs.
     - S
     - Class-A currents kept; vmid's margin bought with 100 uA more in its follower.
     - idd at codes 0, 32 and 63 at tt, whole run.

Cases found while closing the start-up
--------------------------------------

These cases were found by runs of the macro while the amplitude loop's start was mended, not by a separate
review. They change the architecture (a phase-lead capacitor in the core, a start level that follows the
corner and the code, and a faster loop for the first microseconds), so they are kept here with the others.

.. list-table::
   :header-rows: 1
   :widths: 5 30 4 33 28

   * - Case
     - Failing case
     - Sev.
     - Fix
     - Covered by
   * - H1
     - The loss the core needs rises with the square of the frequency through U1's X lag, 37 to 85 uS over
       the codes at tt (trimstep, extracted), so no single start level holds every code.
     - S
     - Cc from n1 to x2, across R2, whose R2 Cc cancels most of the lag (now three MIM units through Rs, H10).
     - trimstep's loss at every code and corner, whole run.
   * - H2
     - A third Cc unit over-compensates: the loss needed at ss_cold and code 0 becomes -2.1 uS, which no loss
       device can give.
     - S
     - Two units.
     - trimstep at ss_cold, whole run.
   * - H3
     - With the loop crossing at 0.12 to 0.15 MHz and the plant at about 3.3e7 per second and volt of gate,
       the loop pulls in a start error of only about 10 mV of gate before the envelope leaves the conveyors'
       linear range, against the 60 mV that the plan allowed.
     - S
     - A triode replica on a PTAT current, a slice of current for each code group, and four times the loop's
       gain for 2 us after pre. Still missed at ff_hot, which needs about 0.1 V more gate (open item
       amp_loop_start).
     - startup and clock at every corner, whole run; the document amp_loop, attempts 11 to 13.
   * - H4
     - pre ended 0.46 us after en, before the integrator's bias cell and the start level had settled.
     - M
     - 0.7 us from ready to the end of pre; the bias cell at 1 uA.
     - startup at every corner, whole run.
   * - H5
     - The hold boost ran to the end of pre and left the detector reading no swing for the first microsecond.
     - M
     - The boost ends 0.15 us after the enable's settle output falls.
     - startup at every corner, whole run.
   * - H6
     - The amplitude set point lay near zero swing: the reference follower (3 fingers on vmid) sat 108 mV
       above the detector (17 fingers on vamp) against vamp - vmid of 99 mV, so code 63 held at 16 mV and a
       dead core was pulled back at about 0.3 mV/us of gate.
     - S
     - Alike detector and reference (6 fingers each), the reference on a tap a third of the way from vamp
       down to vmid.
     - startup (row amp_mismatch) and clock at every corner, whole run; the document amp_loop, attempt 15.
   * - H7
     - The preset of n2 latched at ss_cold and ff_hot (n2 at 1.43 V or 0.29 V when pre fell), because U2
       makes n2 a negative resistance of about -R2 and the n2 driver's switches and current gave out.
     - S
     - Low-Vt preset and sense switches, an n2 driver of twice the current, n1's preset loop slowed to n2's.
     - startup's n1 and n2 errors at the fall of pre, every corner and sample, whole run.
   * - H8
     - At ss_cold the integrator's capacitor lagged the gate by about 100 mV when pre fell, the integrating
       OTA balanced with about 40 mV between its inputs, and the start OTA's tail sat at 60 mV, so the start
       level was lost in the first microsecond.
     - S
     - A low-Vt bypass, a low-Vt mirror in both OTAs, and pfet followers that lift the replica nodes into
       the start pair's range.
     - startup's loss gate at the fall of pre and at 4 us, every corner, whole run; the document amp_loop,
       attempts 18 and 20.
   * - H9
     - The end of the acquisition gear stepped the gate by the gear's share of the OTA current through the
       zero resistor, which kicked a start still below its set point the wrong way.
     - M
     - The gear switch's gate falls through 1 Mohm and 1 pF instead of at once.
     - startup at every corner, whole run; the document amp_loop, attempt 19.
   * - H10
     - U2's X loop kept 7 degrees with osc_core's load on x2.
     - S
     - Larger Miller capacitor; Cc through Rs.
     - stability, U2 loop loaded as osc_core, every corner, whole run.
   * - H11
     - Documents claimed every code holds at tt and the trim step met; the count check rejected good parts.
     - M
     - Claims narrowed to their runs; check narrowed; en after vdd.
     - clock_hold, code_move, enable_ramp at tt.
   * - H12
     - After U2's X loop was mended, the search's first move at tt (code 32 to 16) stopped the clock, tt at
       1.62 V and -40 C ran 8.6% slow out of a large orbit, and ff parts lost their duty as the large orbit
       collapsed at code 63; the benches were too short to see it, and the trim bench never moved the code.
     - S
     - The integrating OTA keeps the acquisition gear's gain at all times (4 degeneration units, gear
       removed), at the cost of the amp_loop row at tt; the clock bench runs 16 us, the trim bench 20 us a
       point, and a codemove bench with the row search_move moves the running macro from code 32 to 16 and 48.
     - clock, trim (trim_vt) and codemove (search_move) at every corner, whole run; amploop for the loop's
       margin; the document amp_loop, attempts 22 to 24.
   * - H13
     - With the macro's comparator wiring, missing from the amploop bench, the envelope grows past its set
       point (124.6% at tt); code 32 squegs at fast process.
     - S
     - Not mended; amploop rewired, hold added.
     - amploop, hold; amp_loop attempts 25 to 27.
