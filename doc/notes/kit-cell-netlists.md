# Kit-cell netlists in the sign-off

The kit cells reach the decks as netlists extracted from their layouts with junction areas, with lean device copies appended (`make kit`, `make lean`), through the configuration's `[[cell]] netlist` keys. Two clean-clone CI runs failed on the way there.

## A second definition broke the logic runs

The logic runs of the current and sleep benches include the sign-off's netlist and then the kit cells of the controller. The sign-off's netlist already holds the cells that the bench lists (buf_2, the column's latches and gates), so those came twice. ngspice reported the second definition as ignored, but it still read the `.param` lines inside the second copy's device subcircuits, and every pfet copy then failed with "14 formal but 1 actual params" (CI run of commit a5f0ec5, both benches gave no value).

The benches now leave out every kit cell that the sign-off's netlist already includes.

## Rows skipped for want of a kit cell's schematic

With the kit cells' copies in `build/lean/kit`, the next CI run started no checker, powerup, pm or ramp run for 30 min. For a row whose corners differ in supply and that gives no reason, the sign-off checks that the bench's sources follow `{vdd}`, and for that it reads every cell of the bench under the library's schematic pattern, `build/lean/{cell}.spice`, kit cells included. It found no file for buf_2, skipped the row, and would have reported it as not run (CI run of commit 7746a04, stopped). Rows with a reason or one corner ran.

The kit cells' copies now sit beside the leaf cells' in `build/lean`, and all 38 rows with a bench pass that check. The runs start in the order of the rows again, the checker runs first.
