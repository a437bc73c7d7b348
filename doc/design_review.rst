Design review
=============

The plan was reviewed before design work against the requirements alone. Each row gives the failing
case that was shown, its severity, the fix taken into the plan (or the reason for none), and the test or
run that covers it. "Run" means the bench named has been run at the corner given, on the schematic
unless the row says extracted; "not run" means the check exists only as a bench or a row so far. Rows
C1 to C8 come from the review of the first whole-ADC cut, and rows D1 to D6 from the review of the drawn
comparator. Since the comparator was drawn, every whole-ADC and comparator row simulates its extracted
netlist.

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
     - Rows offset_ln_trimmed and offset_lp_trimmed (trim bench, extracted, CI run of commit 78e5115):
       at most 0.78 mV at 0 C and 1.09 mV at 70 C after trim over 16 samples. Comparator trim sweep of
       the present schematic at typical and 1.8 V: 0.895 mV a code at 27 C, +2.3% at 0 C and -2.2% at
       70 C, within 10%.
   * - R2
     - A low-power offset above the trigger level makes zero-residue decisions fire wrongly in
       decisions without redundancy, and the shorted-input trim search runs to a rail.
     - serious
     - Self-trigger only in decisions 1 to 5 (lp_en), trim search with the self-trigger off, trigger
       level 25 to 60 mV at every corner, trim script fails when no code crosses one half.
     - Row offset_lp_trimmed; unit test of the trim choice without a crossing. Row self_trigger_window
       of the comparator sign-off (energy bench, extracted, CI run of commit 78e5115): the latch fires at
       +60 and -60 mV 2.30, 4.35 and 1.62 ns before ln_en at typical, slow and fast, and not at +25 or
       -25 mV. Model bench without mismatch: self-trigger levels of 44.5, 49.2 and 43.4 mV at typical,
       slow and fast. Trim bench, 16 samples at 0 and 70 C: levels of 34.3 to 54.8 mV.
       With lp_en low the detection devices discharge only their own sense nodes, so nothing fires before
       trig. Row sndr (model bench) sweeps the low-power offset from -37.5 to +37.5 mV at every corner
       with the measured trigger levels and judges the worst SNDR.
   * - R3
     - A floating reservoir rejects common-mode current, so a load-imbalance trim has almost no effect.
     - serious
     - Trim units held at vss in reset and joined to an FIA output at ln_en, so each code injects a
       defined differential charge.
     - Comparator trim sweep of the present schematic at typical: offset against code is monotonic,
       0.895 mV a code, steps of 0.879 to 0.916 mV, +14.32 to -13.41 mV over codes 0 to 31.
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
     - Row function at the slow corner; tgate testbench at slow: a spread of 0.028 kOhm with the
       bootstrapped switch (row C6).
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
     - Run. Comparator trim sweep of the present schematic at typical and 27 C: 0.895 mV a code at
       1.8 V, +7.8% at 1.62 V and -6.7% at 1.98 V. The largest untrimmed offset of the 16 samples
       (trim bench, extracted comparator, CI run of commit 78e5115) is 7.34 mV; with the schematic's
       step and weight, half a step plus 7.8% of it would be 1.02 mV, an estimate only: the drawn
       comparator's step in the macro is larger, its weight over supply was not swept, and the trim
       bench measured at most 1.09 mV after trim at 70 C.
   * - C1
     - +452 mV at typical: decision 2's flag misses the decision clock by a setup race that buffers
       cannot close, so decision 3 sees the same residue and the code is wrong.
     - serious
     - Flags set directly by outp and outn while their decision listens (a22oi latches), the next
       decision armed only once the comparator is idle, start derived from the decision that
       listens, so no setup or hold window remains.
     - Capture bench at typical (row capture, every decision read from the transient); logic
       testbench in Icarus on RTL and gates; run in CI (commit 78e5115, the two pairs side by side): no
       decision against its residue, codes 710 and 248, and 248 and 248.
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
       fast, with every conversion after release equal to the settled one. With the comparator of
       commit 4290b80, the capture decks of that commit's CI run, rerun under SPARSE and with the
       pacing tone halved and a 1 ns cap, gave the same 44 decisions and codes 710 and 248, and 248
       and 248, as KLU at the 0.5 ns step (simulation-cost note).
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
     - Run, extracted. Trim bench, 16 samples at 0 and 70 C (CI run of commit 78e5115): untrimmed
       low-noise offset at most 7.34 mV, at most 1.09 mV after trim, and at most 7.32 mV in low-power
       mode, inside the 37.5 mV redundancy; the trim sweep of the schematic is monotonic with steps of
       0.879 to 0.916 mV. Rows offset_ln_trimmed and offset_lp_trimmed.
   * - C5
     - No self-trigger at the slow corner, even at 100 mV.
     - serious
     - Redrawn comparator: detection devices on their own sense nodes, an output reset that keeps the
       FIA's output level within its swing at every corner, Cr1 sized for the slow corner.
     - Run, extracted. Row self_trigger_window of the comparator sign-off: 60 mV of either sign fires at
       least 1 ns before ln_en and 25 mV does not, at typical, slow and fast (CI run of commit 78e5115),
       and the energy bench shows the same at the three crossings (crossing corners document).
   * - C6
     - Tgate on-resistance spread 2.9 kOhm at the slow corner.
     - moderate
     - Bootstrapped nfet_01v8_lvt with a small pfet in parallel.
     - Tgate testbench at slow: 0.028 kOhm, met; convert bench at slow, extracted comparator: 9.966
       bits (CI run of commit 78e5115).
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
     - Every inner node is reset while start is low (the FIA's nodes joined to each other and to vmid),
       and the latch's inner nodes and tail stay precharged until the latch fires.
     - Run, schematic. Offset-after-decision bench at typical with 3 ns of reset, on the schematic of
       commit 78e5115: -0.20 mV after +300 mV and +0.19 mV after -300 mV, 0.17 LSB apart. The joining
       gates settle the FIA's nodes less completely in 3 ns than the former rail resets did
       (+0.0012 mV after either).
   * - D1
     - Extracted, typical: 612 fJ at 100 mV against 1,188 fJ at 0.5 mV (0.515), 556 fJ of it in the reset
       after the decision. The outputs were reset to vdd_fia and shared onto helpers reset to vss, and
       the tail was precharged to vdd_fia and collapsed onto Cr1, whatever the input.
     - serious
     - fa, fb, head and tail are joined to each other and to vmid (a 0.9 V tap of the delay generator)
       in reset, with no reset device to a rail; the output helpers are gone; an energy ledger
       testbench splits the supply charge by node group (design failure note on the FIA's reset charge).
     - Run. Energy ledger testbench, before and after, schematic and extracted, typical and slow
       (comparator document): the outputs, head and tail now take under 2 fJ a decision. Row
       energy_ratio, extracted, CI run of commit 78e5115: 0.2275, 0.2256 and 0.2327 at typical, slow
       and fast in the comparator sign-off, and 0.2284, 0.2264 and 0.2305 in signoff/adc.toml; at most
       0.259 at the three crossings (energy bench, outside CI).
   * - D2
     - Cr1 held 74% of the reservoir and the low-noise load equalled the low-power load, so a low-noise
       decision cost only about twice a low-power one.
     - serious
     - Cr1 14 um against Cr2 16 um, low-noise load helpers of 7.5 um (about four times the low-power
       load). Cr1 is larger than the suggested quarter of Cr2, because the drawn outputs' wiring halves
       the low-power gain and 60 mV must still fire at slow; the energy ratio is met with margin.
     - Energy ledger testbench (run); row energy_ratio (above). The 0.5 mV decision costs 1,047 fJ at
       typical, extracted (CI run of commit 78e5115), under the former 1,188 fJ.
   * - D3
     - A 60 mV input was detected 0.6 ns before ln_en at typical, but the reservoirs opened only once
       the latch output had come through, about 2.2 ns later, so the decision paid for low-noise mode.
     - serious
     - run is start and not fire and not reset: the reservoirs open and low-noise mode is blocked as
       the latch fires, and the latch resolves on the held outputs. The FIA's resets wait for every
       switch to open, and Cr1 waits for the resets to let go (design failure notes on an aborted
       decision's reset and on the reservoir connected before the reset let go).
     - Run, extracted. Energy bench, which judges self-firing by the latch's fire node (row
       self_trigger_window, CI run of commit 78e5115): 100 mV costs 238 fJ against 1,047 fJ at
       0.5 mV at typical.
   * - D4
     - ln_en moved by x1.38 from typical to slow while the FIA's 100 mV decision moved by x2.17, so at
       slow every self-fired decision came after ln_en.
     - serious
     - T1 is starved from a replica of the FIA's stack (a pfet diode over an lvt nfet diode) and a
       stage without the poly resistor: 6.59, 14.23 and 4.77 ns at typical, slow and fast (x2.16 to
       slow); the low-noise window keeps the resistor bias (delay generator document).
     - Delay generator testbench at the three corners and the three crossings (run, commit 78e5115).
       Energy bench, extracted: 60 mV fires 2.30, 4.35 and 1.62 ns before ln_en at typical, slow and
       fast (comparator sign-off, CI), and 1.47 and 1.87 ns before it at slow with low passives and
       fast with high passives; at fast and 1.62 V it is decided before ln_en rises (crossing corners
       document).
   * - D5
     - The trim bench's 16 samples self-fired at +74 to +210 mV and -86 to -149 mV at typical and 0 C,
       against 25 to 60 mV; fa carried 2.1 fF more wiring than fb.
     - serious
     - Detection devices of 1.5 um, a detection NAND with 2 um pull-ups over 0.35 um pull-downs, Cr1
       sized on the extracted netlist, fa and fb wired alike (0.01 fF apart), and both outputs joined
       alike (one gate to the other output and one to head each).
     - Run, extracted, CI run of commit 78e5115. Trim bench, 16 samples at typical, 0 and 70 C:
       self-trigger levels from 34.3 to 54.8 mV in magnitude, low-power offset at most 7.32 mV. Model
       bench without mismatch: edges 1.7, 0.6 and 1.7 mV apart at typical, slow and fast. Row
       self_trigger_window met at typical, slow and fast.
   * - D6
     - The 16-conversion ENOB (10.45 bits at fast) read above an ideal 10-bit quantiser's 9.83 bits at
       -1 dBFS, because 16 samples are too few for a dynamic figure.
     - moderate
     - The README and the datasheet call the 16-conversion ENOB a functional check. `make spectrum`
       converts 64 samples at typical on transistors with the extracted comparator, outside CI.
     - Run, extracted, outside CI: `make spectrum` on commit 78e5115 gave 60.42 dB (9.744 bits) over 64
       conversions at typical, against the model's 60.51 dB (datasheet). The datasheet states the gain
       error of +2.8% that the same run gives.
