// babreg trim logic testbench
`timescale 1ns / 1ps

module logic_tb;

  localparam time HALF_PERIOD = 2500;
  localparam time PERIOD = 5000;
  localparam real STEP = 0.00375;
  localparam real TARGET = 1.5 * 1.001875;
  localparam real DONE_LIMIT = 13 * PERIOD;
  localparam int LANES = 5;
  localparam int WINDOW = 4;

  localparam int PHASES = 6;

  logic                  trim_clk = 1'b0;
  logic                  clock_on = 1'b0;
  logic                  rst_n = 1'b1;
  logic                  trim_en = 1'b0;
  real                   vin = 1.8;
  real                   vref = 0.9;
  real                   vtrim = TARGET;
  real                   iload = 1e-3;
  logic [LANES-1:0][4:0] fuse_code;
  logic [LANES-1:0][4:0] div_code;
  logic [LANES-1:0]      strobe;
  logic [LANES-1:0][4:0] trim_code;
  logic [LANES-1:0]      trim_done;
  real                   vout[LANES];
  real                   trip[LANES];
  int                    strobes[LANES];
  real                   done_at[LANES];

  logic [4:0]            sweep_code = 5'd15;
  real                   sweep_vout;
  real                   swept[32];

  int                    failures = 0;
  int                    checks = 0;
  int                    reset_unknowns = 0;
  real                   released;
  logic [LANES-1:0][4:0] searched;
  real                   vout_before[LANES];
  event                  hold_sync_set;
  event                  free_sync;

  // clock that can be stopped
  always #HALF_PERIOD if (clock_on) trim_clk = ~trim_clk;

  // Each lane is the trim logic on its own model with its own comparator
  // offset, so one search checks every offset at once. The offsets span
  // -7.5 mV to +7.5 mV, three sigma of the 2.5 mV bound on the comparator's
  // offset sigma and well beyond the 1.36 mV measured on its bench.
  for (genvar i = 0; i < LANES; i++) begin : lane
    localparam real OFFSET = -7.5e-3 + 3.75e-3 * i;
    real  model_vout;
    logic cmp;

    babreg_trim trim (
        .trim_clk (trim_clk),
        .rst_n    (rst_n),
        .trim_en  (trim_en),
        .fuse_code(fuse_code[i]),
        .cmp      (cmp),
        .div_code (div_code[i]),
        .strobe   (strobe[i]),
        .trim_code(trim_code[i]),
        .trim_done(trim_done[i])
    );

    babreg_model #(.CMP_OFFSET(OFFSET)) model (
        .vin     (vin),
        .vref    (vref),
        .vtrim   (vtrim),
        .iload   (iload),
        .div_code(div_code[i]),
        .strobe  (strobe[i]),
        .vout    (model_vout),
        .cmp     (cmp)
    );

    initial trip[i] = TARGET + OFFSET;
    always @* vout[i] = model_vout;
    always @(posedge strobe[i]) strobes[i]++;
    always @(posedge trim_done[i]) done_at[i] = $realtime;

    // hold the enable synchroniser set, as it may power up
    initial begin
      @hold_sync_set;
      force trim.enable_sync = 2'b11;
      @free_sync;
      release trim.enable_sync;
    end
  end

  // code sweep on a model of its own, comparator unused
  babreg_model sweep (
      .vin     (vin),
      .vref    (vref),
      .vtrim   (vtrim),
      .iload   (iload),
      .div_code(sweep_code),
      .strobe  (1'b0),
      .vout    (sweep_vout),
      .cmp     ()
  );

  // release points after a rising edge of TRIM_CLK
  function automatic time phase_at(input int p);
    case (p)
      0: return 0;
      1: return 1;
      2: return 2499;
      3: return 2500;
      4: return 2501;
      default: return 4999;
    endcase
  endfunction

  task automatic check(input bit ok, input string what);
    checks++;
    if (ok) begin
      $display("  pass: %s", what);
    end else begin
      failures++;
      $display("  FAIL: %s", what);
    end
  endtask

  function automatic logic [4:0] encode(input logic [4:0] code);
    return {code[4], ~code[3:0]};
  endfunction

  function automatic int signed_code(input logic [4:0] k);
    return k[4] ? int'(k) - 32 : int'(k);
  endfunction

  // divider code from the ideal step, used only to place the sweep
  function automatic int estimate(input real reference);
    int best = 0;
    for (int d = 0; d < 32; d++)
      if (1.5 * (reference / 0.9) * (1.0 - STEP * (15.0 - d)) <= TARGET) best = d;
    return best;
  endfunction

  // sweep the divider codes around the estimate on the model
  task automatic sweep_codes(input real reference);
    int low, high;
    low = estimate(reference) - WINDOW;
    high = estimate(reference) + WINDOW;
    if (low < 0) low = 0;
    if (high > 31) high = 31;
    foreach (swept[d]) swept[d] = -1.0;
    sweep_code = 5'(low);
    #(2 * PERIOD);
    for (int d = low; d <= high; d++) begin
      sweep_code = 5'(d);
      #PERIOD;
      swept[d] = sweep_vout;
    end
  endtask

  // Expected divider code: the highest whose VOUT is at or below the trip,
  // which is the lowest fuse code doing so. Gives -1 when the sweep does not
  // bracket the trip.
  function automatic int expected(input real level);
    for (int d = 31; d >= 0; d--) begin
      if (swept[d] >= 0.0 && swept[d] <= level) begin
        if (d == 31 || (swept[d + 1] >= 0.0 && swept[d + 1] > level)) return d;
        return -1;
      end
    end
    return (swept[0] >= 0.0) ? 0 : -1;
  endfunction

  task automatic wait_done();
    fork
      begin
        fork
          wait (&trim_done === 1'b1);
          #(2 * DONE_LIMIT);
        join_any
        disable fork;
      end
    join
  endtask

  // Release RST_N, or raise TRIM_EN, at a phase after a rising edge of
  // TRIM_CLK, then check every lane against the code sweep.
  task automatic search(input real error, input time phase, input bit enable_last);
    int    want;
    string what;

    $display("search at reference %+0.3f, %s %0d ns after a rising edge", error,
             enable_last ? "TRIM_EN raised" : "RST_N released", phase);
    vref = 0.9 * (1.0 + error);
    clock_on = 1'b1;
    rst_n = 1'b0;
    trim_en = 1'b0;
    fork
      sweep_codes(vref);
    join_none
    #(4 * PERIOD);

    // release the other input a few cycles ahead
    if (enable_last) rst_n = 1'b1;
    else trim_en = 1'b1;
    #(3 * PERIOD + 700);

    @(posedge trim_clk);
    #(phase);
    if (enable_last) trim_en = 1'b1;
    else rst_n = 1'b1;
    released = $realtime;
    foreach (strobes[i]) begin
      strobes[i] = 0;
      done_at[i] = -1.0;
    end

    wait_done();
    wait fork;
    #(2 * PERIOD);

    for (int i = 0; i < LANES; i++) begin
      want = expected(trip[i]);
      check(done_at[i] >= 0.0 && done_at[i] - released <= DONE_LIMIT,
            $sformatf("lane %0d: TRIM_DONE %0.2f us after the release, limit %0.0f us", i,
                      (done_at[i] - released) / 1000.0, DONE_LIMIT / 1000.0));
      check(want >= 0, $sformatf("lane %0d: code sweep brackets the trip at %0.4f V", i, trip[i]));
      check(int'(div_code[i]) == want,
            $sformatf("lane %0d: fuse code %0d, expected %0d", i,
                      signed_code(trim_code[i]), signed_code(encode(5'(want)))));
      check(trim_code[i] == encode(div_code[i]), $sformatf("lane %0d: TRIM_CODE in the fuse encoding", i));
      check(strobes[i] == 5, $sformatf("lane %0d: %0d strobes, expected 5", i, strobes[i]));
      check(strobe[i] === 1'b0, $sformatf("lane %0d: STROBE low after the search", i));
      check(vout[i] > 1.5 * 0.99 && vout[i] < 1.5 * 1.01,
            $sformatf("lane %0d: VOUT %0.4f V after the search, within 1 %%", i, vout[i]));
    end
  endtask

  task automatic count_unknowns(input string what, input logic [11:0] outputs);
    int unknown = 0;
    for (int b = 0; b < 12; b++) if (outputs[b] !== 1'b0 && outputs[b] !== 1'b1) unknown++;
    reset_unknowns += unknown;
    $display("  %s: %s, %0d unknown output bits (%b)", unknown ? "FAIL" : "pass", what, unknown, outputs);
  endtask

  // reset test: RST_N low from time 0, TRIM_CLK idle or running, TRIM_EN low or high
  logic reset_clk = 1'b0;
  logic reset_n = 1'b0;
  always #HALF_PERIOD reset_clk = ~reset_clk;

  for (genvar j = 0; j < 4; j++) begin : reset_case
    localparam bit RUNNING = j / 2;
    localparam bit ENABLED = j % 2;
    logic       clock;
    logic [4:0] reset_div;
    logic       reset_strobe;
    logic [4:0] reset_code;
    logic       reset_done;

    assign clock = RUNNING ? reset_clk : 1'b0;

    babreg_trim trim (
        .trim_clk (clock),
        .rst_n    (reset_n),
        .trim_en  (ENABLED),
        .fuse_code(5'b10101),
        .cmp      (1'b0),
        .div_code (reset_div),
        .strobe   (reset_strobe),
        .trim_code(reset_code),
        .trim_done(reset_done)
    );

    // Count the output bits that are x or z, bit by bit, with RST_N still low
    // and, where the clock runs, once more after its release. With an idle
    // clock the release is never sampled, so that case is judged in reset.
    initial begin
      string clock_state;
      string enable_state;
      clock_state = RUNNING ? "running" : "idle";
      enable_state = ENABLED ? "high" : "low";
      #(6 * PERIOD);
      count_unknowns($sformatf("in reset, TRIM_CLK %s, TRIM_EN %s", clock_state, enable_state),
                     {reset_div, reset_strobe, reset_code, reset_done});
      if (RUNNING) begin
        #(20 * PERIOD);
        count_unknowns($sformatf("after reset, TRIM_CLK running, TRIM_EN %s", enable_state),
                       {reset_div, reset_strobe, reset_code, reset_done});
      end
    end
  end

  // release the reset test's RST_N
  initial #(8 * PERIOD + 700) reset_n = 1'b1;

  initial begin
    for (int i = 0; i < LANES; i++) fuse_code[i] = 5'(7 * i + 3);

    // power-up without reset, TRIM_EN low and the clock idle
    #(PERIOD);
    $display("power-up with TRIM_EN low and TRIM_CLK idle");
    for (int i = 0; i < LANES; i++) begin
      check(div_code[i] === encode(fuse_code[i]), $sformatf("lane %0d: FUSE_CODE on the divider", i));
      check(strobe[i] === 1'b0, $sformatf("lane %0d: STROBE low", i));
    end

    $display("the same with the enable synchroniser powered up set");
    ->hold_sync_set;
    #10;
    for (int i = 0; i < LANES; i++) begin
      check(div_code[i] === encode(fuse_code[i]), $sformatf("lane %0d: FUSE_CODE on the divider", i));
      check(strobe[i] === 1'b0, $sformatf("lane %0d: STROBE low", i));
    end
    ->free_sync;
    #(6 * PERIOD);

    // searches over the reference range, each release at every phase
    for (int p = 0; p < PHASES; p++) search(-0.04 + 0.016 * p, phase_at(p), 1'b0);
    for (int p = 0; p < PHASES; p++) search(-0.035 + 0.014 * p, phase_at(p), 1'b1);

    // hand over to the fuses with TRIM_CLK stopped
    search(0.013, 0, 1'b0);
    clock_on = 1'b0;
    #(3 * PERIOD);
    $display("TRIM_EN dropped with TRIM_CLK stopped, the search result fused");
    begin
      searched = div_code;
      foreach (vout_before[i]) vout_before[i] = vout[i];
      for (int i = 0; i < LANES; i++) fuse_code[i] = trim_code[i];
      trim_en = 1'b0;
      #1;
      for (int i = 0; i < LANES; i++) begin
        check(div_code[i] === searched[i], $sformatf("lane %0d: divider keeps code %0d", i, searched[i]));
        check(strobe[i] === 1'b0, $sformatf("lane %0d: STROBE low", i));
      end
      #(2 * PERIOD);
      for (int i = 0; i < LANES; i++)
        check(vout[i] - vout_before[i] < 1e-4 && vout_before[i] - vout[i] < 1e-4,
              $sformatf("lane %0d: VOUT moves %0.3f mV at the handover", i, 1000.0 * (vout[i] - vout_before[i])));

      $display("another FUSE_CODE with TRIM_EN low");
      for (int i = 0; i < LANES; i++) fuse_code[i] = ~trim_code[i];
      #1;
      for (int i = 0; i < LANES; i++) begin
        check(div_code[i] === encode(fuse_code[i]), $sformatf("lane %0d: divider follows FUSE_CODE at once", i));
        check(trim_code[i] === encode(searched[i]), $sformatf("lane %0d: TRIM_CODE holds the search result", i));
      end
    end

    $display("%0d checks, %0d failed", checks, failures);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

endmodule
