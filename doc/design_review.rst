Design review
=============

The plan was reviewed before design work against the requirements alone. Each row gives the failing
case that was shown, its severity, the fix taken into the plan (or the reason for none), and the test or
run that covers it. "Run" means the bench named has been run at the corner given, on the schematic
unless the row says extracted; "not run" means the check exists only as a bench or a row so far. Since the
comparator was drawn, every whole-ADC and comparator row simulates its extracted netlist.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The trim's weight follows the FIA's I/gm over temperature, and a sign-only search leaves a whole
       step, so the largest of 16 trimmed offsets reaches 2.2 to 3 mV at 70 C.
     - serious
     - Untrimmed sigma 3 mV, step 1.0 mV or less, range at least +/-15 mV, search dithered with the
       comparator's own noise, code nearest one half of ones.
     - Rows offset_ln_trimmed and offset_lp_trimmed (trim bench). Comparator trim sweep at typical and
       1.8 V: 0.997 mV a code at 27 C, +2.0% at 0 C and -1.7% at 70 C, within 10%.
   * - R2
     - A low-power offset above the trigger level makes zero-residue decisions fire wrongly in
       decisions without redundancy, and the shorted-input trim search runs to a rail.
     - serious
     - Self-trigger only in decisions 1 to 5 (lp_en), trim search with the self-trigger off, trigger
       level 25 to 60 mV at every corner, trim script fails when no code crosses one half.
     - Row offset_lp_trimmed; the energy bench fires at +60 and -60 mV and not at +25 and -25 mV at
       typical, slow and fast (trigger_in_window = 1); unit test of the trim choice without a crossing.
       With lp_en low the detection devices discharge only their own sense nodes, so nothing fires before
       trig. Row sndr (model bench) sweeps the low-power offset from -37.5 to +37.5 mV at every corner
       with the measured trigger levels and judges the worst SNDR.
   * - R3
     - A floating reservoir rejects common-mode current, so a load-imbalance trim has almost no effect.
     - serious
     - Trim units held at vss in reset and joined to an FIA output at ln_en, so each code injects a
       defined differential charge.
     - Comparator trim sweep at typical: offset against code is monotonic, 0.997 mV a code, steps of
       0.916 to 1.074 mV, +15.99 to -14.91 mV over codes 0 to 31.
   * - R4
     - At the slow corner a short start pulse of a low-power decision reaches trig early in the next
       decision when both edges are starved.
     - serious
     - Only the rising start edge is starved; the falling edge resets every stage through unstarved
       devices.
     - Energy bench (100 mV then 0.5 mV back to back) at every corner, rows energy_ratio and
       decision_time; delay generator bench with a 3 ns pulse, run at typical, slow and fast.
   * - R5
     - At the slow corner both standard tgate devices sit below threshold near 0.9 V, and the spread of
       on-resistance over the swing costs ENOB.
     - serious
     - nfet_01v8_lvt in the tgate, on-resistance spread at most 0.6 kOhm at the slow corner.
     - Row function at the slow corner; tgate sweep at slow gives a spread of 2.9 kOhm, not met (see the
       tgate note).
   * - R6
     - The kit's edge term makes a 1.5 um unit 5.45 fF, so loads were 51% above plan and Cp over 12% of
       Ct clips the sine.
     - moderate
     - Unit of 1.35 um (4.5, 5.7, 3.5 fF), Cp under 5% of Ct. With top-plate sampling Cp shrinks every
       DAC step by Ct/(Ct+Cp), so the input full scale is 2.4·Ct/(Ct+Cp) Vpp.
     - Convert bench at every corner; the agreement and model benches read Ct from the netlist and
       measure Cp in a block run at their corner.
   * - R7
     - In power-down at the fast corner an open bias leaves starved stages floating and a gate at
       mid-rail.
     - moderate
     - pd ties the bias gate to vss, opens the resistor and holds the chain in reset.
     - Row powerdown_current; delay generator bench in pd at fast.
   * - R8
     - vdd_fia was a separate pin left out of the power figures.
     - minor
     - vdd_fia is the comparator's own pin, tied to vdd inside westfold_sar.
     - Rows power and powerdown_current.
   * - R9
     - Zero input lies on the 511/512 transition, so a trim that accepts 512 can leave 2.34 mV.
     - moderate
     - Mid-rise transfer, trim aims at the transition, wake input at a code centre.
     - Model unit tests (mid-rise transfer), trim choice unit test, wake bench at the centre of code 600.
   * - R10
     - A low-power cycle carries the same overhead as a low-noise one; the worst conversion is 545 ns.
     - minor
     - Timing budget restated, inside 700 ns of clk low.
     - Convert bench at the slow corner.
   * - R11
     - A trim search by whole-ADC conversions adds about 190 CPU-minutes.
     - moderate
     - Trim search on the front end in one ngspice process; faults aimed at short rows.
     - CI wall time in the README.
   * - S1
     - The trim's input-referred weight also follows the supply, through the reservoir's swing, and the
       trim is set at 1.8 V only; a weight 40% higher at 1.62 V would break the 2 mV budget.
     - serious
     - The redrawn comparator, now in the product, integrates most of its charge in moderate
       inversion, so its trim weight moves less with the supply.
     - Run. Comparator trim sweep of the present schematic at typical and 27 C: 0.916 mV a code at
       1.8 V, +9.3% at 1.62 V and -4.5% at 1.98 V. The largest untrimmed offset of the 16 samples
       (trim bench, extracted comparator) is 6.41 mV, so half a step plus 9.3% of it is 1.06 mV
       against 2 mV. The extracted comparator's weight over supply was not swept.
   * - C1
     - +452 mV at typical: decision 2's flag misses the decision clock by a setup race that buffers
       cannot close, so decision 3 sees the same residue and the code is wrong.
     - serious
     - Flags set directly by outp and outn while their decision listens (a22oi latches), the next
       decision armed only once the comparator is idle, start derived from the decision that
       listens, so no setup or hold window remains.
     - Capture bench at typical (row capture, every decision read from the transient); logic
       testbench in Icarus on RTL and gates; run in CI: no decision against its residue, codes 709, 249 and 249.
   * - C2
     - Unclocked flip-flops change state, and the same deck gives other codes under another linear
       solver, because the hd cell netlists carry no capacitance.
     - serious
     - Junction areas and perimeters on every hd transistor and a wire load on every logic net,
       written by the netlist converter.
     - Run, extracted. Capture deck at typical under KLU and SPARSE, at a paced 0.5 and 1 ns step and with
       device bypass on: the same 33 decisions and codes 711, 247 and 247 in every run, once the error
       control's charge tolerance was set below the charge that a logic net moves (design failure note
       on the charge tolerance, simulation-cost note). Wake bench: error 0 LSB at typical, slow and
       fast, with every conversion after release equal to the settled one.
   * - C3
     - 120 to 150 CPU-s a simulated microsecond, 92% of it in the logic; CI 55 minutes.
     - serious
     - Logic of 1,052 transistors (from 1,926), KLU in the transient decks, the step paced at about
       0.5 ns only while a conversion runs. Device bypass was tried and is off in the whole-ADC decks,
       because it lost a logic latch state (design failure note on device bypass).
     - Convert bench: with the charge tolerance set it costs more than before (simulation-cost note),
       against 40 CPU-s a microsecond, not met (pending). It now converts its 16 samples in two
       transients side by side, so no single run takes the whole sine. CI wall time in the README.
   * - C4
     - The untrimmed low-noise offset has an rms of 9.5 mV over 16 samples, one sample beyond the trim
       range, and the low-power offset carries a systematic part of about 15 mV.
     - serious
     - Redrawn comparator with an input pair of pfet 16/0.18 and lvt nfet 8/0.8, a symmetric detection
       NAND and a trim repeated with its unit count (comparator document), now in the product.
     - Run, extracted. Trim bench, 16 samples at 0 and 70 C: untrimmed low-noise offset at most
       6.41 mV, at most 1.09 mV after trim, and at most 30.47 mV in low-power mode, inside the 37.5 mV
       redundancy; the trim sweep of the schematic is monotonic with steps of 0.903 to 0.928 mV. Rows
       offset_ln_trimmed and offset_lp_trimmed in CI.
   * - C5
     - No self-trigger at the slow corner, even at 100 mV.
     - serious
     - Redrawn comparator: detection devices on their own sense nodes, an output reset that keeps the
       FIA's output level within its swing at every corner, Cr1 sized for the slow corner.
     - Run. Energy bench on the schematic at typical, slow and fast: fires by itself at 60 mV and not at
       25 mV of either sign. Extracted, it decides 60 mV before ln_en only at fast, and at slow not even
       100 mV (comparator layout document, pending as the self-trigger level). At the crossing of slow
       transistors with low passives the schematic does not fire at 60 mV (crossing corners document,
       pending).
   * - C6
     - Tgate on-resistance spread 2.9 kOhm at the slow corner.
     - moderate
     - Bootstrapped nfet_01v8_lvt with a small pfet in parallel.
     - Tgate testbench at slow: 0.028 kOhm, met; convert bench at slow, extracted comparator: 10.01
       bits (signoff sim, CI figure in the README).
   * - C7
     - The schematic was written by a script, and the comparator note quoted runs without committed
       benches; three set-up commands; the main job took about an hour.
     - minor
     - The script and its Makefile rule are deleted and xschem/comparator.sch is the source. Figures
       without a committed bench are dropped. `make typical` and `make test` each install what they
       need.
     - README and the comparator documents.
   * - C8
     - latch_tail, tail_stack, head and tail had no reset, so the state before a decision followed the
       previous one.
     - moderate
     - Redrawn comparator, now in the product: every inner node is reset while start is low, and the
       latch's inner nodes and tail stay precharged until the latch fires.
     - Run. Offset-after-decision bench at typical with 3 ns of reset: +0.0012 mV after +300 mV and
       +0.0012 mV after -300 mV.
