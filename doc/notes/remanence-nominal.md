# Remanence readout equal to the written pattern

The first remanence run at ss_cold read back the checkerboard after its power-down, and the inverse after the next: pattern_fhd 0 for both and pair_bits 256 (remanence, schematic, run without mismatch).

## Cause

The erase itself works. A development deck of the regulator, ramp and array at ss_cold, with the ERASE, CLAMP, OFF, BIAS and RAMP controls as sources and the cells started in the checkerboard, shows both nodes of every cell pulled to within 9 uV of each other in ERASE and to within 0.12 uV after CLAMP, at -48 mV. Without mismatch every cell is exactly symmetric and nothing else breaks the tie, so that 0.12 uV, still in the direction of the written data, decides every cell when the domain ramps. In silicon it lies far below the cell's offset from device mismatch and below its kT/C noise (about 2 mV on 1 fF at -40 C).

## What is done

Nothing in the circuit: the symmetric erase is the intended one, and an erase toward a fixed state would pass the run without mismatch only by biasing every cell the same way. The run without mismatch stays in as `remanence_fhd` and stays listed in `signoff/pending` with its figure. The second review's case 3 asks for one mismatch draw for both readouts, and `remanence_pair` runs the same deck on two mismatch samples at ss_cold, each one run with one draw, with at most 2 of 256 bits allowed to differ between the readout after the pattern and the readout after its inverse.
