# Logic bench run time

The logic bench took 922 s of CPU on an otherwise light machine (`signoff sim` of commit a0a7155, build/lg/base: 316 s cold start, 225 s failed search, 377 s loss of lock) and 39 minutes in CI's loaded run. It now takes 125 s with every case and every check kept and every wait of `kisqua_ctrl` at its product value (build/lg/new2: 56 s cold start, 13 s failed search, 53 s loss of lock, the reset test under a second), and 168 s with a second copy of the bench running beside it (commit 3c4d5a9, build/lg/final: 81, 17 and 67 s). The fault run (tests/faults/monitor_dac_unreset.patch) took 167 s beside it and read reset_unknowns = 7. The figures are from the model at typ_1p20V_27C.

## Where the time went

The bench accepted about 25,000 time points a microsecond (3.16 million for the 127.6 us cold start), a hundred a reference cycle, with a fifth as many rejected and four to five Newton iterations each. Short runs with parts of the deck taken out, 5 to 10 us each with shortened waits in scratch copies, showed the following.

- The detector model was most of it. Its 1 ps squaring stages and its flip-flop events at each ref and fb edge cost about 80 points a cycle and three quarters of the rejections. Once the other two items below were dealt with, the deck without the detector took 4 points a cycle. The detector is shared with the model bench and is not changed here.
- The reference pulse source cost about 28 points a cycle on its own, a dozen after each of its four breakpoints, as the step grows back by two at a time to 1 ns.
- The oscillator model's fb level node, which followed the level through a 1 ps time constant, rang under the trapezoidal rule after every fb edge (fb alternating 0.97, 1.02, 0.98, ... over 20 steps). In the band search with the detector idle it cost 77,000 accepted and 31,000 rejected points in 8 us, against 8,200 and 98 without the node.
- d_cosim is called at every accepted point and switches threads each time, about a seventh of the CPU. The bridges' events add no points of their own. The VCD dump takes well under a second.
- Simulator settings were no lever. trtol from 7 to 40, itl4 at 40, the maximum step at 250 ps, the trapezoidal damping and the reference edge at 5 or 100 ps changed the counts by 10 % at most, and gear added points. reltol at 5e-3 or 1e-2 saved a third to a half, but the detector's two edges then landed on the same time point and the phase error read exactly 0.00 ps (mean and span) instead of -0.24 and 0.13 ps, so the lock rule's check lost its resolution.

## What changed

- The detector's inputs are multiplied by a gate that is closed while div_rst_n is low, while cal_hold is high and after the bench's cut. In none of these does the detector's output reach vtune: the divider gives no fb, the pump is parked, or the bench holds vtune. The band searches, the failed search and both holds after the cut run without detector events.
- The logic and qmon take their clock from a 250 MHz sine squared to edges of about 300 ps, which sets no breakpoints. A smooth edge for the detector was tried first and lost the phase resolution in the same way as reltol (spans of 0 to 50 ps), so the detector keeps a pulse source with 30 ps edges, run from 79.6 us for as many cycles as reach the cut. The bench checks that cal_hold falls inside that window (`detector_window`), since the loop would otherwise run on without a detector.
- `model/qvco.va` takes fb directly from the phase. The charge c_level x level stays on the level node, now through a conductance (c_level / t_level), so the node has no time constant. Ports, parameter names and fb's levels and edges are unchanged, apart from the 1 ps lag that the old node added.

The gated phases now take 1,000 points a microsecond (the 1 ns maximum step) and the phases with the detector 23,500, as before. Of the cold start's 506,000 accepted points, 400,000 fall in the 17 us window with the detector. The phase error over the last 20 cycles before 96 us reads 0.01 ps mean and 0.26 ps span, lock rises at 92.42 us as before, and the band search and the failed search end as before.

The loss-of-lock case now clears lock 14.99 us after the cut where it cleared in 24.06 us. Lock clears at the second count of drift from the difference d0 taken when qualification started, which a 2 MHz offset reaches 12 to 24 us after the cut depending on where d0 sits within its count. The logic's clock now crosses 15 ps ahead of the detector's reference and its sampling of fb between the detector's windows is coarser, and we did not trace which of the two moved d0. The sequence testbench gives 12.0 and 23.9 us for the two signs.
