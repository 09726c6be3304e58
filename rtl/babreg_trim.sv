// babreg trim search
`timescale 1ns / 1ps

module babreg_trim (
    input  logic       trim_clk,
    input  logic       rst_n,
    input  logic       trim_en,
    input  logic       pd,
    input  logic [4:0] fuse_code,
    input  logic       cmp,
    output logic [4:0] div_code,
    output logic       strobe,
    output logic [4:0] trim_code,
    output logic       trim_done
);

  localparam logic [4:0] NOMINAL = 5'd15;
  localparam logic [3:0] LAST_STEP = 4'd10;

  logic       reset_clear_n;
  logic [1:0] reset_sync;
  logic [1:0] enable_sync;
  logic       search_rst_n;
  logic [1:0] rearm_sync;
  logic       wake_hold;
  logic       search_on;
  logic       search_idle;
  logic [3:0] step;
  logic [4:0] code;
  logic       strobe_q;
  logic       done_q;

  // reset: RST_N or PD asserts it at once, the clock releases it
  assign reset_clear_n = rst_n & ~pd;

  always_ff @(posedge trim_clk or negedge reset_clear_n) begin
    if (!reset_clear_n) reset_sync <= 2'b00;
    else                reset_sync <= {reset_sync[0], 1'b1};
  end
  assign search_rst_n = reset_sync[1];

  // Hold the search after a power-down until TRIM_EN or RST_N is seen low on
  // a clock edge, because a search restarted while VOUT wakes would take its
  // first decisions on a low VOUT and report the top code. A low pulse that
  // no rising edge of TRIM_CLK samples leaves the hold set.
  always_ff @(posedge trim_clk or posedge pd) begin
    if (pd) rearm_sync <= 2'b00;
    else    rearm_sync <= {rearm_sync[0], ~(trim_en & rst_n)};
  end

  always_ff @(posedge trim_clk or posedge pd) begin
    if (pd)                 wake_hold <= 1'b1;
    else if (rearm_sync[1]) wake_hold <= 1'b0;
  end

  // enable: a low TRIM_EN clears the synchroniser without a clock
  always_ff @(posedge trim_clk or negedge trim_en) begin
    if (!trim_en) enable_sync <= 2'b00;
    else          enable_sync <= {enable_sync[0], 1'b1};
  end

  // Gate with the raw pins too, so that a low TRIM_EN or RST_N selects the
  // fuses even when the clock is stopped and the registers have never been
  // cleared or powered up set.
  assign search_on = rst_n & trim_en & enable_sync[1] & ~pd & ~wake_hold;

  // search: set a bit, strobe, then take the decision and set the next bit
  always_ff @(posedge trim_clk or negedge search_rst_n) begin
    if (!search_rst_n) begin
      step     <= 4'd0;
      code     <= NOMINAL;
      strobe_q <= 1'b0;
      done_q   <= 1'b0;
    end else if (search_on && !done_q) begin
      step <= step + 4'd1;
      if (step == 4'd0) begin
        code <= 5'b10000;
      end else if (step[0]) begin
        strobe_q <= 1'b1;
      end else begin
        strobe_q <= 1'b0;
        if (cmp) code[5 - step[3:1]] <= 1'b0;
        if (step == LAST_STEP) done_q <= 1'b1;
        else                   code[4 - step[3:1]] <= 1'b1;
      end
    end
  end

  // fuse encoding: k = 15 - d, so each maps to the other as {msb, ~rest}
  assign div_code = search_on ? code : {fuse_code[4], ~fuse_code[3:0]};
  assign strobe   = strobe_q & search_on;

  // A clear held from power-up with no clock edge leaves the registers unknown
  // in simulation, so the reset values are also forced from the raw RST_N and
  // PD. The hold follows only a power-down, which has already reset the code.
  assign search_idle = ~rst_n | pd | wake_hold;
  assign trim_code = search_idle ? 5'b00000 : {code[4], ~code[3:0]};
  assign trim_done = ~search_idle & done_q;

endmodule
