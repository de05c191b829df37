import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import gen_cosim  # noqa: E402

KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"

# The count, the predecoded rows, the write data and the last word read only act through an access.
IDLE_ONLY = {"count", "row_high", "row_low", "wdata", "dout"}

POWER_UP = """`timescale 1ns / 1ps
module power_up;
  logic clk = 0, rst_n = 0, start = 0, ramp_done = 0;
  wire bias_en, amp_en, clamp, preload_en, ramp_arm, ramp_run, pre_n, sae, bl_hold, we, dout_valid, busy;
  wire [5:0] code;
  wire [15:0] wl_n;
  wire [3:0] col, wdata, dout;
  wire [1:0] ramp_sel;

  sacra_ctrl u0 (.clk, .rst_n, .start, .temp_code(8'd25), .t_cold(8'd0), .t_hot(8'd60), .ramp_mode(2'b01),
    .hold(1'b1), .mem_en(1'b0), .mem_we(1'b0), .mem_addr(6'd0), .mem_wdata(4'd0), .ramp_done, .sa_out(4'd0),
    .bias_en, .amp_en, .clamp, .preload_en, .ramp_arm, .ramp_run, .code, .wl_n, .col, .pre_n, .sae, .bl_hold,
    .we, .wdata, .dout, .dout_valid, .busy, .ramp_sel);

  always #25 clk = ~clk;

  initial begin
    #126 rst_n = 1;
    wait (busy == 0);
    @(negedge clk) start = 1;
    @(negedge clk) start = 0;
    wait (ramp_run == 1);
    #5000 ramp_done = 1;
    wait (u0.state == u0.HOLD);
    repeat (10) @(posedge clk);
    #10;
    REPORT
    $finish;
  end
endmodule
"""


def verilog_value(text):
    """4'b0001, 12'd0 or 1'b1 as an integer."""
    width, base, digits = re.fullmatch(r"(\d+)'([bd])(\w+)", text).groups()
    return int(digits, 2 if base == "b" else 10)


@pytest.fixture(scope="module")
def held(tmp_path_factory):
    folder = tmp_path_factory.mktemp("settled")
    registers = [name for name in gen_cosim.HOLD_START if name != "state"]
    report = " ".join(f'$display("{name}=%0d", u0.{name});' for name in registers)
    report += ' $display("state_is_hold=%0d", u0.state == u0.HOLD);'
    report += " ".join(f' $display("out_{port}=%0d", {gen_cosim.verilog_port(port)});' for port in gen_cosim.CTRL_OUTPUTS)
    (folder / "power_up.sv").write_text(POWER_UP.replace("REPORT", report))
    subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-s", "power_up", "-o", str(folder / "power_up.vvp"),
                    str(KIT_VERILOG / "primitives.v"), str(KIT_VERILOG / "sky130_fd_sc_hd.v"),
                    str(ROOT / "rtl" / "sacra_ctrl.sv"), str(folder / "power_up.sv")], check=True)
    done = subprocess.run(["vvp", "-n", str(folder / "power_up.vvp")], capture_output=True, text=True, check=True)
    return {name: int(value) for name, value in re.findall(r"^(\w+)=(\d+)$", done.stdout, re.M)}


def test_power_up_reaches_hold(held):
    assert held["state_is_hold"] == 1


@pytest.mark.parametrize("register", [name for name in gen_cosim.HOLD_START if name not in IDLE_ONLY | {"state"}])
def test_forced_start_equals_the_state_a_power_up_leaves(held, register):
    assert held[register] == verilog_value(gen_cosim.HOLD_START[register])


def test_outputs_high_in_hold_start_high(held):
    high = {name[4:] for name, value in held.items() if name.startswith("out_") and value == 1}
    assert high == set(gen_cosim.HOLD_HIGH) - {"host_hold"}
