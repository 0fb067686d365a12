# Detector bridge timing in the behavioural loop

With the first behavioural detector the loop locked, but the vtune samples over the last 20 cycles spanned 1.28 mV against the limit of 2 mV. Most of it was a random spread of about 0.5 mV from one cycle to the next.

An XSPICE adc_bridge sees its analog input only at the analog time points and switches at the first point past the threshold. With steps of up to 3.3 ps, each detector input was seen up to one step late, at random. A 3.3 ps error in one pulse is 0.66 fC of pump charge and almost 1 mV on C2 at the next vtune sample.

Each detector input is now squared up by a tanh at half of vclk onto 1 pF through 1 ohm before its bridge. The 1 ps edge on a capacitor with real charge makes the step control cut the time step at every edge, to about 0.5 to 0.9 ps. The vtune span over the last 20 cycles fell to 0.34 mV.
