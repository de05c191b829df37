# Column select raced the sense enable

With the controller as kit cells, `col` leaves its flip-flop at the rising edge that also raises sae, but sae passes an XOR with a fan-out of 19, a nand2b and a buf_2 first. The next column's select rose 0.48 to 0.72 ns before sae and reached 1.25 to 1.76 V before the sense amplifiers fired. In a checkerboard that connects the neighbouring column, which holds the opposite bit.

## Fix

Each column select passes a sky130_fd_sc_hd__dlxtp_1 latch that is transparent only while sae is high (amplifiers in reset), so a new column reaches the mux only after the decision. The next select now stays below 10 mV at all five corners in the gate-level race deck. The controller must keep moving `col` on the rising edge, since a falling-edge change would race the latch as it closes.
