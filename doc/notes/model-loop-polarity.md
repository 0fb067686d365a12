# Loop polarity with a negative oscillator gain

The first behavioural closed loop ran away from lock. Starting 100 ps late, the phase error grew to 209 ps in 53 ns while vtune rose from 610 to 721 mV.

The detector's up output, asserted while fb is late, drove the pump's up input, which raises vtune. The varactors give a negative kvco, so a higher vtune lowers the frequency and fb falls further behind. The loop was positive feedback.

We cross the connection instead: the detector's up and upb drive the pump's dn and dnb, and the other way round. In the behavioural bench the crossing is made from the sign of kvco, so the same deck serves either sign. Both cells keep the usual meaning of their pins, so the crossing must also be made where the loop is assembled from transistor cells.
