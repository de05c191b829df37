# One Icarus process per deck

The checkerboard and remanence benches first ran the memory-port host and the controller as two d_cosim instances, and the uniqueness bench ran two controllers. ngspice loads Icarus as one shared library, so a second instance stops at start-up with "This VVP simulation has already run and can not be reused".

## Fix

`benches/gen_cosim.py` writes one Icarus top for each arrangement (controller alone, controller with the host) and the bridges around it. The macro netlist is split into the controller and `sacra_core` (the control buffers and the analog top), so a deck with a host assembles them from the same two parts as `sacra_macro`. The host still drives the macro pins through its own drivers and 1 kOhm.

The uniqueness bench later left the whole macro for two regulated arrays driven by sources (simulation-cost note), and the two-controller arrangement was removed with it.
