# Sampling switch: the hold edge pulled the input and overstressed the cascode

In a draft of the bootstrapped switch, MPASS had L 0.15 um. At the falling en the discharge of switch_gate drained boost_top through MPASS, and the boost capacitor pulled boost_bottom, and through MINPUT the input, down while MSAMPLE still conducted. At the fast corner the input dipped by 9 to 15 mV at the sampling instant, the hold step was -9.5 to -11.3 mV over the inputs, and the sampled sine showed a third harmonic of -71 dBc (draft of tgate_tb, fast).

MPASS now has L 1 um, so it draws little from boost_top before MPASS_OFF turns it off. MGROUND keeps its L of 1 um, so boost_bottom falls only after MSAMPLE is off. The hold step at fast is -2.5 to -2.9 mV and the third harmonic -87.4 dBc (tgate_tb, fast).

The same draft discharged switch_gate through a single cascode with its gate at vdd. The cascode's source cannot rise above vdd minus a threshold, so with switch_gate at 2.9 V its drain-source voltage reached 2.06 to 2.14 V at slow. The stack now has a third device on top, MDISCHARGE_TOP, with its gate on boost_top, so its source follows switch_gate while tracking. The largest device voltage at slow is 1.69 V (tgate_tb, slow).
