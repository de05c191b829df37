# Operating points in a metastable array

Benches that start from the settled domain had no defined cell state. In the pm bench the operating point put every cell at its metastable point and drew 4.35 mA from vpuf. In vfinal, source stepping ignored the nodesets, and 5 of 10 samples settled with vpuf as low as 1.30 V.

## Fix

`benches/gen_cell_pulls.py` writes a nodeset, an initial condition and a 100 kOhm pull for every cell. pm uses the pulls and the nodesets, vfinal the pulls and the initial conditions (with one more for the ramp's done latch), and the ramp benches the pulls. A pull carries no current once its cell has resolved in its direction, and without it a nominal run, which has no mismatch, can sit metastable and load the domain with crowbar current.
