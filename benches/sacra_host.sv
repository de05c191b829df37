`timescale 1ns / 1ps

// Memory-port host that starts the macro and writes and reads patterns through the port.
module sacra_host (
  input  logic clk, busy, dout_valid,
  output logic start, hold, mem_en, mem_we,
  output logic reset,                             // drives rst_n low through an open drain
  output logic [5:0] mem_addr,
  output logic [3:0] mem_wdata
);

  // Checkerboard: power up, write the pattern, read it, write the inverse, read it.
  // Remanence: power up, write the pattern, power down, power up, write the inverse,
  // reset in HOLD, power up. Readout: power up and stay in HOLD. Idle: never start.
  // Settled: the controller starts in HOLD, so hold is up at once and the checkerboard
  // follows a short pause.
  typedef enum logic [3:0] {WAIT_OFF, START, READOUT, WRITE, READ, RELEASE, RESET, IDLE, PAUSE} step_t;

  step_t step;
  logic [6:0] count;
  logic [1:0] pass;                               // pattern in use: 0 checkerboard, 1 inverse
  logic [1:0] powerups;
  logic seen_busy;

  function automatic logic [3:0] pattern(input logic [5:0] address, input logic inverse);
    return {4{address[2] ^ address[0] ^ inverse}};
  endfunction

  initial begin
    step = WAIT_OFF;
    {start, hold, mem_en, mem_we, reset, mem_addr, mem_wdata} = '0;
    {count, pass, powerups, seen_busy} = '0;
`ifdef SETTLED
    step = PAUSE;
    hold = 1'b1;
    powerups = 2'd1;
`endif
  end

  // Inputs change at the falling edge, half a period ahead of the rising edge that samples them.
  always @(negedge clk) begin
    start  <= 1'b0;
    mem_en <= 1'b0;
    mem_we <= 1'b0;
    case (step)
      WAIT_OFF: begin
        seen_busy <= seen_busy || busy;
        if (seen_busy && !busy) begin
          count <= count + 1;
`ifdef IDLE
          if (count == 7'd3) step <= IDLE;
`else
          if (count == 7'd3) step <= START;
`endif
        end
      end
      START: begin
        start <= 1'b1;
        hold  <= 1'b1;
        count <= '0;
        powerups <= powerups + 1;
        step  <= READOUT;
      end
      READOUT:
        if (dout_valid) begin
          count <= count + 1;
          if (count == 7'd63) begin
            count <= '0;
`ifdef REMANENCE
            if (powerups == 2'd3) step <= IDLE;
            else step <= WRITE;
`elsif READOUT
            step <= IDLE;
`else
            step <= WRITE;
`endif
          end
        end
      WRITE: begin
        mem_en    <= 1'b1;
        mem_we    <= 1'b1;
        mem_addr  <= count[5:0];
        mem_wdata <= pattern(count[5:0], pass[0]);
        count     <= count + 1;
        if (count == 7'd63) begin
          count <= '0;
`ifdef REMANENCE
          if (pass == 2'd1) step <= RESET;
          else step <= RELEASE;
`else
          step <= READ;
`endif
        end
      end
      READ: begin
        mem_en   <= count < 7'd64;
        mem_addr <= count[5:0];
        count    <= count + 1;
        if (count == 7'd70) begin
          count <= '0;
          pass  <= pass + 1;
          if (pass == 2'd1) step <= IDLE;
          else step <= WRITE;
        end
      end
      RELEASE: begin
        hold      <= 1'b0;
        pass      <= pass + 1;
        seen_busy <= 1'b1;
        count     <= '0;
        step      <= WAIT_OFF;
      end
      PAUSE: begin
        count <= count + 1;
        if (count == 7'd7) begin
          count <= '0;
          step  <= WRITE;
        end
      end
      // The reset waits two clocks, so the last write ends before the erase raises every row.
      RESET: begin
        reset <= count >= 7'd2 && count < 7'd6;
        count <= count + 1;
        if (count == 7'd6) begin
          seen_busy <= 1'b1;
          count     <= '0;
          step      <= WAIT_OFF;
        end
      end
      default: ;
    endcase
  end

endmodule
