# Amplitude detector

amp_det tells the logic whether the tank's differential peak is above 0.75 V. The logic searches
the oscillator's tail code t[3:0] on its output at bank code 63, where the swing is least, and
holds the code it finds. Nothing tracks the amplitude in lock.

Each tank side is coupled through 30 fF into 19 fF to ground, biased at vb, so about 0.56 of its
swing reaches a PMOS follower. The two followers pull a held node (hs) down to the lower of the two
gate valleys, so hs falls as the swing grows. A replica pair of followers sits on vr, below vb by
the target's share of the gate swing, and runs 2.5 times the followers' current density, which
takes out the rectifier's own deficit and most of its drift with temperature. A continuous-time
comparator (an NMOS pair with a PMOS mirror) compares hs with the replica, and a kit flop samples
its decision on the falling edge of the reference, so amp_high is steady at the logic's rising
edge.

| port | dir | function |
|---|---|---|
| inp, inn | in | tank, about 16 to 18 fF a side |
| clk | in | 150 MHz reference, CMOS |
| en | in | osc_en; low opens every current path and holds amp_high low |
| ibias | in | 20 uA from the bias cell's ib_det |
| amp_high | out | 1 when the differential peak is above the threshold |

## Target

We place the target at 0.75 V differential peak. The swing floor is 0.6 V on every bank code, and
the calibration can leave code 63 one tail code (about 0.05 V) under a threshold that is itself up
to 10 % low, which gives 0.75 x 0.9 x 0.94 = 0.63 V. The oxide limit is 1.5 V gate to channel with
the tail 10 % high, which the oscillator bench holds at 1.39 V at ss and ff on the calibrated codes.
vb and vr are taps of one rppd divider on vdd, so the threshold is a ratio of vdd and moves about
5 % either way with the supply. To move the target, length is shifted from rbot to rmid.

## Results

`python3 benches/amp_det.py --corner C`, schematic, about 78 k points and 2.3 minutes a corner. The
crossings are run by `make crossings BENCH=amp_det CORNER=C` on the same cell.

| figure | tt | ss | ff | ss_cold | ff_hot | ff_wcs | ss_bcs |
|---|---|---|---|---|---|---|---|
| threshold (V differential peak) | 0.7502 | 0.7070 | 0.7959 | 0.6982 | 0.7281 | 0.7777 | 0.7188 |
| error against 0.75 V | +0.03 % | -5.74 % | +6.12 % | -6.91 % | -2.92 % | +3.70 % | -4.16 % |
| settling after a 10 % step (ns, reference cycles) | 14.1, 3 | 17.0, 4 | 12.3, 3 | 12.5, 3 | 18.1, 4 | 14.5, 3 | 14.6, 3 |
| power, with its 20 uA bias (mW) | 0.087 | 0.072 | 0.107 | 0.076 | 0.085 | 0.088 | 0.089 |
| input capacitance a side (fF) | 16.2 | 17.6 | 14.9 | 17.7 | 14.8 | 17.7 | 14.8 |

Three fixed-seed mismatch samples at tt (seeds 1 to 3) put the threshold at 0.7539, 0.7548 and
0.7447 V (+0.52, +0.64 and -0.71 % against the target), so mismatch moves it by less than 1 % where
the corners move it by up to 7 %.

- The logic waits 16 reference cycles a search step, which covers the detector's 4 at ss and ff_hot.
