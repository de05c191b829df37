// SACRA sequencer, ramp selection, row and column decode and memory port.
module sacra_ctrl (
  input  logic clk, rst_n, start,
  input  logic [7:0] temp_code, t_cold, t_hot,   // signed, 1 C per LSB
  input  logic [1:0] ramp_mode,                   // 00 adaptive, 01 10 us, 10 50 us, 11 90 us
  input  logic hold,
  input  logic mem_en, mem_we,
  input  logic [5:0] mem_addr,                    // [5:2] row, [1:0] column
  input  logic [3:0] mem_wdata,
  input  logic ramp_done,
  input  logic [3:0] sa_out,
  output logic bias_en, amp_en, clamp, preload_en, ramp_arm, ramp_run,
  output logic [5:0] code,                        // ramp mirror weights
  output logic [15:0] wl_n,
  output logic [3:0] col,                         // one-hot
  output logic pre_n, sae, bl_hold, we,
  output logic [3:0] wdata,
  output logic [3:0] dout,
  output logic dout_valid, busy,
  output logic [1:0] ramp_sel                     // encoded as ramp_mode
);

  typedef enum logic [3:0] {
    OFF    = 4'd0,
    SELECT = 4'd1,
    BIAS   = 4'd3,
    RAMP   = 4'd2,
    SETTLE = 4'd6,
    READ   = 4'd7,
    HOLD   = 4'd5,
    ERASE  = 4'd4,
    CLAMP  = 4'd8,
    RESET  = 4'd12
  } state_t;

  localparam logic [1:0] RAMP_10US = 2'b01;
  localparam logic [1:0] RAMP_50US = 2'b10;
  localparam logic [1:0] RAMP_90US = 2'b11;

  state_t state, next;
  logic [11:0] count, count_next;                 // cycles in state, or access address
  logic done_sync, last;
  logic gclk;

  logic access, write, sensed, erase;
  logic [3:0] row_high, row_low;                  // predecoded row, falling edge
  logic wl_rise, wl_fall, write_low;

  // CLOCK GATE
  // The gate is open in RESET, so the erase that follows a reset gets its clock.
  sky130_fd_sc_hd__dlclkp_1 clock_gate (.CLK(clk), .GATE(state != OFF || start), .GCLK(gclk));

  // RESET RELEASE
  // The reset is asserted at once and released two gated-clock edges later, just
  // after an edge, so every flop leaves RESET at the same edge.
  logic [1:0] reset_sync;
  logic reset_n;

  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // STATE LENGTHS
  // The count starts from zero in every state, so it first covers all the ones of
  // a length at exactly that length, and only those bits are compared.
  function automatic logic reached(input logic [11:0] value, input logic [11:0] length);
    return (value & length) == length;
  endfunction

  always_comb
    case (state)
      BIAS:    last = reached(count, 12'd199);
      RAMP:    case (ramp_sel)
                 RAMP_10US: last = done_sync || reached(count, 12'd374);
                 RAMP_50US: last = done_sync || reached(count, 12'd1874);
                 default:   last = done_sync || reached(count, 12'd3374);
               endcase
      SETTLE:  last = reached(count, 12'd99);
      READ:    last = reached(count, 12'd63);
      HOLD:    last = !hold;
      ERASE:   last = reached(count, 12'd39);
      CLAMP:   last = reached(count, 12'd19);
      default: last = 1'b1;
    endcase

  // NEXT STATE
  always_comb begin
    next = state;
    case (state)
      OFF:     if (start) next = SELECT;
      SELECT:  next = BIAS;
      BIAS:    if (last) next = RAMP;
      RAMP:    if (last) next = SETTLE;
      SETTLE:  if (last) next = READ;
      READ:    if (last && hold) next = HOLD;
               else if (last) next = ERASE;
      HOLD:    if (last) next = ERASE;
      ERASE:   if (last) next = CLAMP;
      CLAMP:   if (last) next = OFF;
      RESET:   next = ERASE;
      default: next = ERASE;
    endcase
  end

  // RAMP CHOICE
  logic cold, hot;
  logic [1:0] ramp_pick;

  assign cold = $signed(temp_code) < $signed(t_cold);
  assign hot  = $signed(temp_code) > $signed(t_hot);

  always_comb
    if (ramp_mode != 2'b00) ramp_pick = ramp_mode;
    else if (cold)          ramp_pick = RAMP_90US;
    else if (hot)           ramp_pick = RAMP_10US;
    else                    ramp_pick = RAMP_50US;

  // Weights 45, 9 and 5 for 10, 50 and 90 us. The code only moves in SELECT, while the
  // ramp generator is still unbiased, so it is decoded from ramp_sel.
  assign code = {ramp_sel == RAMP_10US, 1'b0, ramp_sel[0] ^ ramp_sel[1], ramp_sel[0], 1'b0,
                 ramp_sel != 2'b00};

  // ACCESS ISSUE
  // The count doubles as the address register and, in HOLD, holds the write data above
  // the address. The readout issues address 0 on the edge that enters READ and the
  // count value after each later edge.
  logic issue, port_issue;

  assign port_issue = state == HOLD && hold && mem_en;
  assign issue      = (state == SETTLE && last) || (state == READ && !last) || port_issue;
  assign count_next = port_issue ? {2'd0, mem_wdata, mem_addr} : last ? 12'd0 : count + 12'd1;

  assign erase = state == ERASE || state == RESET;

  // RISING EDGE
  // A reset may come while the domain is up, for example in HOLD after the host has
  // written the array. It raises every wordline at once and keeps the regulator on until
  // one clock into ERASE, with the clamp left to CLAMP, so the cells are drawn to the
  // grounded bitlines from a held domain as in POWER_DOWN. With the regulator off at the
  // reset, the raised rows empty the domain within nanoseconds and most cells keep their
  // data. From OFF the domain stays near 0 V only while the ramp's done latch is clear.
  // The latch can power up set and a reset does not clear it, so during a power-on reset
  // the domain can be regulated near its final voltage under raised wordlines.
  always_ff @(posedge gclk or negedge reset_n) begin
    if (!reset_n) begin
      state      <= RESET;
      count      <= 12'd0;
      done_sync  <= 1'b0;
      busy       <= 1'b1;
      bias_en    <= 1'b1;
      amp_en     <= 1'b1;
      clamp      <= 1'b0;
      preload_en <= 1'b1;
      ramp_arm   <= 1'b0;
      ramp_run   <= 1'b0;
      bl_hold    <= 1'b1;
      ramp_sel   <= 2'b00;
      access     <= 1'b0;
      write      <= 1'b0;
      sensed     <= 1'b0;
      col        <= 4'd0;
      wl_rise    <= 1'b1;
    end else begin
      state     <= next;
      count     <= count_next;
      done_sync <= ramp_done;
      busy      <= next != OFF;
      bl_hold   <= !(next == READ || next == HOLD);

      // ramp choice and analog enables
      if (state == SELECT) begin
        ramp_sel   <= ramp_pick;
        bias_en    <= 1'b1;
        amp_en     <= 1'b1;
        preload_en <= 1'b1;
        ramp_arm   <= 1'b1;
        clamp      <= 1'b0;
      end
      if (state == BIAS && last) begin
        ramp_arm <= 1'b0;
        ramp_run <= 1'b1;
      end
      // The wordlines rise half a clock into ERASE, from the regulated domain. The
      // amplifier and the pre-load turn off one clock into ERASE, so vpuf falls under
      // raised wordlines. The pre-load stays on until then because releasing its 50 uA
      // earlier kicks the domain above 1.56 V.
      if (next == ERASE) ramp_run <= 1'b0;
      if (state == ERASE) begin
        amp_en     <= 1'b0;
        preload_en <= 1'b0;
      end
      if (next == CLAMP) clamp <= 1'b1;
      if (next == OFF) bias_en <= 1'b0;

      // column for the coming low phase
      access <= issue;
      write  <= port_issue && mem_we;
      sensed <= access && !write;
      col    <= issue ? 4'b0001 << count_next[1:0] : 4'b0000;

      // wordline enable off, or kept on through RESET and ERASE
      wl_rise <= wl_fall ^ (erase && next == ERASE);
    end
  end

  // FALLING EDGE
  always_ff @(negedge gclk or negedge reset_n) begin
    if (!reset_n) begin
      wl_fall    <= 1'b0;
      row_high   <= 4'b1111;
      row_low    <= 4'b1111;
      write_low  <= 1'b0;
      wdata      <= 4'd0;
      dout       <= 4'd0;
      dout_valid <= 1'b0;
    end else begin
      wl_fall    <= wl_rise ^ (access || erase);
      row_high   <= erase ? 4'b1111 : 4'b0001 << count[5:4];
      row_low    <= erase ? 4'b1111 : 4'b0001 << count[3:2];
      write_low  <= access && write;
      if (access && write) wdata <= count[9:6];
      dout_valid <= sensed;
      if (sensed) dout <= sa_out;
    end
  end

  // OUTPUTS
  // The wordline enable is the XOR of one flop on each edge, so it cannot glitch. It
  // passes through one more gate than the predecoded row, the write flag and bl_hold,
  // so at a shared edge those settle first and the gates below cannot glitch either.
  logic wordline_on;

  assign wordline_on = wl_rise ^ wl_fall;
  assign sae         = !(wordline_on && !bl_hold);
  assign pre_n       = wordline_on || bl_hold;
  assign we          = wordline_on && write_low;

  always_comb
    for (int i = 0; i < 16; i++)
      wl_n[i] = !(row_high[i / 4] && row_low[i % 4] && wordline_on);

endmodule
