# Model ripple jitter: DC slopes and the pump's gain at 10 MHz

## What failed

With the 200 uA pump, the ripple bench (`ripple`, the whole transistor loop with 20 mV pp at 10 MHz on vdd) gave 5.40 ps pp at the slow corner and 3.85 ps pp at typical, where the model bench gave 3.97 and 3.20 ps pp. A run of the transistor loop started near lock and read while fb stayed within 10 ps of the reference gave 6.05 ps pp at slow (schematic). The specification asks the model to agree with the transistors within 20 %.

## Cause

There were two causes.

The model took every delay and the pushing from supply steps 30 mV either side of the corner, so every AC-coupled bias followed the supply fully. The clock drivers' self-bias (1.4 pF and 10 kohm) has its corner near 11 MHz, and at 10 MHz it follows only in part. At DC the tap's slope and both div2_cml's slope cancelled, while at 10 MHz they do not. Pushing at 10 MHz is 4 to 8 times the DC figure, and the pump's own supply path was not in the model at all.

The model also took the detector and pump's gain from single comparisons at -10 and +10 ps after an idle pump. In a running pump, with a comparison every reference period, the gain near lock is about 1.3 times that slope. The transistor run near lock showed it first, where vtune moved 1.5 times as much as the single-comparison gain and the measured phase error give.

## Fix

The model bench now reads each path at 10 MHz. `model_ripple` gives the 10 MHz tone of the tank's timing and of each stage's delay with the ripple on vdd, and `model_pump_ripple` gives the tone of the pump's current into vtune at the lock point. A third run of `model_pump_ripple`, on a clean supply with fb's phase swung by 3 ps at 10 MHz, gives the running pump's gain K_10, and the loop takes it in place of the single-comparison slope I_eff.

The higher gain is not a 10 MHz effect. Runs of `model_pump_ripple` on a clean supply with fb held 3 ps either side of the lock point give the running pump's DC slope (schematic, runs in /work/runs/model2/dc_typ, dc_slow and dc_fast on commit c5c0264). At typical, three more points at -0.3, 1.2 and 4.2 ps lie on the same straight line (dc2_typ).

| corner | I_eff (uA) | running slope at DC (uA) | K_10 (uA, degrees) |
|---|---|---|---|
| typical | 126.0 | 164.6 | 165.4 at 0.7 |
| slow | 128.2 | 163.9 | 166.2 at 0.9 |
| fast | 129.0 | 175.6 | 175.9 at 0.4 |

With the 120 uA pump (model, parameters from the schematic, `signoff sim signoff/kisqua.toml model` on commit b3eeac2), the ripple jitter is:

| corner | model (ps pp) | transistors (ps pp) | model over transistors |
|---|---|---|---|
| typical | 2.79 | 2.94 | 0.95 |
| slow | 1.96 | 2.02 | 0.97 |
| fast | 3.51 | 3.60 | 0.98 |

The transistor figures come from the ripple bench on commit b1202be (schematic, `signoff sim` at each corner, record 300 to 500 ns, fit residual 0.02 to 0.16 ps rms), on the same cells. With I_eff in the loop the model gives 1.68 ps pp at slow, 17 % below the transistors.

## Still open

The running pump's zero current is not where `model_pump` puts the lock point at typical. The dc2_typ points cross zero at about +2.4 ps, where `model_pump` gives -0.3 ps, and the ripple run's mean current reads as 3.5 ps of phase error for that reason. At slow and fast the two agree within 0.6 ps. The pump ripple and gain runs sit at `model_pump`'s lock point, and the gain is the same over that span, but the lock point should come from a running pump as well. Why single comparisons after an idle pump give less than a running pump is not known yet.
