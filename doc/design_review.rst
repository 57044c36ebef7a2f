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
