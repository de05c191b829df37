# A bit cell flipped between two time points

Row adaptive_readout read one bit that differed from the probed cell nodes at tt sample 1 (adaptive, schematic, CI run of commit dfe2ca2; 0 in the CI run of 9d37e28, whose controller ended its erase after reset 0.1 us sooner). A development run of the same deck reproduced it: bit 104, cell r6c8, read 0 where the cell held 1 four clocks before the readout.

## What was found

We reran the deck with the cell's nodes, its bitlines, its wordline and the column's controls saved at every time point.

- The cell had resolved long before: q at the domain voltage, qb at 0 V, from about 100 us on.
- It flipped at 136.087 us, during the readout of row 0 and 1.1 us before its own row was read. Between the time points at 136.08700 us and 136.08716 us q fell from 1.67 V to 0.09 V and qb rose from 0 V to 1.19 V. The time point before was 10.3 ns earlier.
- Nothing moved across those time points: wordline 6 at 0 V, bl8 at 0 V and blb8 at 1.84 V while row 0 was read (its cell r0c8 shares the bitlines), sense enable, precharge and write enable steady, the domain at 1.67 V and falling slowly after the pre-load release.

No circuit flips a resolved cell in 0.16 ns with its wordline off. The solver did: the cell's node capacitors hold 0.2 fF at 1.5 V, 0.3 fC, and ngspice checks a stored charge's truncation error against reltol times the larger of the charge and chgtol. At the default chgtol of 10 fC that floor is 0.01 fC, about 30 times looser than reltol times the cell's own node charge, so a large step went unchecked there and the Newton solution landed in the cell's other stable state. The controller's kit cells lost states the same way (note: Kit-cell controller took wrong states in ngspice).

## Tried: chgtol at 0.1 fC

A floor of 0.1 fC lies below the smallest charge that holds state in the design. Development runs of the same deck at tt sample 1:

| Setting | Mismatches | adaptive_ramp | Minutes |
|---|---|---|---|
| default (chgtol 10 fC, bypass) | 1 | 94.564 us | 11 (CI run of dfe2ca2, 11.6) |
| chgtol 1 fC | 0 | 94.572 us | 9.2 |
| chgtol 0.1 fC | 0 | 94.520 us | 10.5 |
| default chgtol, bypass off | 0 | 94.436 us | 10.7 |

All four ran side by side with four or five other runs. The ramp figure moves by 0.05 us against a margin of 9 us. Any change of the step sequence moves where such a flip can fall, so the zero counts alone do not show the cause; the flip within one step with nothing driving it does.

With 0.1 fC in every deck (commit a042238), its CI run on a clean clone read checkerboard 0 at tt, ss_cold, sf_cold and fs_hot and 8 at ff_hot, and powerup 2 bits at ff_hot sample 1 and 0 in the four runs at tt and ss_cold that had ended when it was read; but each checker run took 36 to 55 min (21 at tt, 18.5 to 35 in the CI run of dfe2ca2) and each powerup run 10 to 12 min (5 to 10), so the five checker runs alone came to 204 to 242 CPU-min (41 at tt, the least 36 and the most 55), over the architecture's budget of 200 CPU-min for the whole sign-off. That CI run did not finish: its machine was shut down before it ended, and its results were lost with it; the figures above were read from it while it ran. The setting was taken back for the macro benches: `[spice]` options keep ngspice's default charge tolerance, and only the two decks with the controller as kit cells set their own (sleep 0.1 fC, the current bench's logic run 1 fC).

## Still seen at 0.1 fC, at ff_hot

With chgtol at 0.1 fC, powerup at ff_hot sample 1 still read 2 bits that differ from the probed cells (development run). A probed rerun of that deck showed the same signature: cells r10c11 and r14c11, both holding 0, went to 1 together between the time points at 31587.000 ns and 31587.139 ns, after a step of 9 ns, with wordlines 10 and 14 at 0 V, bl11 at 1.99 V and blb11 at 0 V (row 6 being read), and nothing else moving. Rerun with one setting changed each (development runs, same deck, same draw):

| Setting | r10c11, r14c11 |
|---|---|
| KLU, bypass on (the sign-off's options) | both flip at 31587.139 ns |
| KLU, bypass off | neither flips |
| Sparse solver, bypass on | neither flips |

So the flip also needs the solver's shortcuts, not only the charge tolerance. A public report of a wrong destructive read in an ngspice 45 SRAM simulation with KLU (IHP-Open-PDK, issue 743, "ngspice simulation with wrong destructive read on SRAM block") describes a similar failure.

## Bypass off in the macro decks

The sign-off's `[spice]` options no longer set `bypass=1`, so the macro decks run with ngspice's default (bypass off) and the default charge tolerance; the two decks with the controller as kit cells set `bypass=1` and their own tolerance, as before. Development runs of this setting, schematic:

| Bench, corner | Result | Minutes a run |
|---|---|---|
| adaptive, tt, samples 1 and 2 | adaptive_readout 0 and 0; adaptive_ramp 94.436 and 85.19 us | about 11 |
| powerup, fs_hot, samples 1 and 2 | powerup_readout 0 and 0 | about 7 |
| powerup, ff_hot, samples 1 and 2 | powerup_readout 7 and 0 | about 7 |

The CI run of 63f3af2 read the same at ff_hot (7 and 0) and fs_hot (0 and 0), 0 at tt, sf_cold and ss_cold sample 2, and 2 bits at ss_cold sample 1 that are not flips: two bits of the first word read (address 0) differ from cells that hold their values from the ramp to the end of the run, a read miss. So bypass off does not end the flips either. A probed rerun of powerup at ff_hot sample 1 (same deck, cell nodes, wordlines, bitlines and column controls saved at every time point) showed the same signature as before:

- Seven cells that held 1 read 0. The three probed, r5c14, r7c2 and r9c14, went to 0 together between the time points at 31.0370 us and 31.0372 us, a step of 0.2 ns after one of 10.2 ns, with their wordlines at 0 V; the other four, r6c10, r7c14, r9c10 and r12c14, changed between 31.0 and 31.1 us on the 100 ns grid of the sign-off's cell record.
- Row 4 was being read: its wordline was up from 31.013 us, and the read had taken bl2, bl6, bl10 and bl14 to 0 V within 1.2 ns. Every flipped cell is on one of those columns and had its 1 node on the bitline at 0 V, behind an access transistor that was off.
- 31.037 us is 12 ns after the clock edge at 31.025 us, where the co-simulated controller's outputs begin their 1 ns ramps through the output bridges. The two earlier flips fell at the same place in the clock cycle: 136.087 us in the adaptive run and 31587.0 ns in the powerup run, each 12 ns after an edge.

Reruns of the same deck (powerup, ff_hot sample 1, bypass off) with one setting changed each, five runs side by side, schematic:

| Setting | powerup_readout | Minutes |
|---|---|---|
| bypass off (the sign-off's options) | 7 | about 7 (six runs side by side) |
| and Gear integration | 4: the four bits of one word (row 2, columns 1, 5, 9 and 13) all read inverted, 0010 against cells holding 1101 | 10.5 |
| and chgtol 0.1 fC | 0 | 13.0 |
| and truncation tolerance 1 | 0 | 12.0 |

A zero from one rerun does not show that a setting ends the flips, since any change of the step sequence moves where they can fall; the Gear run also shows a whole word read inverted with its cells intact, the same kind of miss as the checkerboard's (note: Checkerboard: whole words not written at ff_hot and fs_hot).

Every flip seen so far thus falls in the first time step after the controller's outputs start to move, in cells whose stored 1 faces a bitline held at 0 V by the access of another row. A cell that flips in 0.2 ns with its wordline off is the solver's: the flipped state is the cell's other stable solution, and the truncation-error check, which the charge tolerance floors, did not reject the step that landed there. Which setting, or which change of the bench's bridges, keeps every deck out of it is left to the sign-off cost work of the next issue, with this signature as its lead; rows checkerboard and powerup_readout stay in `signoff/pending` until then.

## No disturb in the probed runs of commit b69135a

With the pre-load kept on until ERASE, powerup at ff_hot read no flipped cell in either sample, and its one miss in sample 1 was a dropped column select (note: Column-select latch lost its state in the solver). The probed reruns show no disturb at ff_hot that a real circuit could grow into a flip:

- powerup, sample 1, over the readout (30.1 to 33.3 us): no wordline rose above 22 mV while its row was not accessed, and no q node that held 1 with its wordline off fell below the domain voltage.
- checker, over both patterns (33.2 to 50.9 us), with every bitline pulled to 0 V by writes and reads of other rows: no unaccessed wordline above 16 mV, and no such q node below 99.9% of the domain voltage.
