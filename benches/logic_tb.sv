// babreg trim logic testbench
`timescale 1ns / 1ps

module logic_tb;

  localparam time HALF_PERIOD = 2500;
  localparam time PERIOD = 5000;
  localparam real TARGET = 1.5 * 1.001875;
  localparam real DONE_LIMIT = 13 * PERIOD;
  localparam time SETTLE = 2000;
  localparam int LANES = 9;

  logic                  trim_clk = 1'b0;
  logic                  clock_on = 1'b0;
  logic [LANES-1:0]      rst_n = '1;
  logic [LANES-1:0]      trim_en = '0;
  logic [LANES-1:0][4:0] fuse_code;
  logic [LANES-1:0][4:0] div_code;
  logic [LANES-1:0]      strobe;
  logic [LANES-1:0][4:0] trim_code;
  logic [LANES-1:0]      trim_done;
  logic [LANES-1:0]      finished = '0;
  real                   vout[LANES];
  real                   trip[LANES];
  real                   released[LANES];
  real                   done_at[LANES];
  int                    strobes[LANES];

  int                    failures = 0;
  int                    checks = 0;
  int                    reset_unknowns = 0;
  logic [LANES-1:0][4:0] searched;
  real                   vout_searched[LANES];
  event                  hold_sync_set;
  event                  free_sync;
  event                  start;

  // clock that can be stopped
  always #HALF_PERIOD if (clock_on) trim_clk = ~trim_clk;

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

  // Each lane is the trim logic on a model of its own, with its own reference
  // error, comparator offset and release, and every lane searches at once.
  // Lanes 0 to 5 release RST_N and lanes 6 to 8 raise TRIM_EN at a phase after
  // a rising edge of TRIM_CLK. The references cover -4 % to +4 %. The offsets
  // cover -7.5 mV to +7.5 mV, three sigma of the 2.5 mV bound on the
  // comparator's offset sigma and well beyond the 1.36 mV measured on its bench.
  for (genvar i = 0; i < LANES; i++) begin : lane
    localparam real ERROR = -0.04 + 0.01 * i;
    localparam real OFFSET = -7.5e-3 + 3.75e-3 * (i % 5);
    localparam bit ENABLE_LAST = (i >= 6);
    localparam time PHASE = (i == 0) ? 0 : (i == 1 || i == 6) ? 1 : (i == 2) ? 2499 :
                            (i == 3 || i == 7) ? 2500 : (i == 4) ? 2501 : 4999;
    real  lane_vref = 0.9 * (1.0 + ERROR);
    real  model_vout;
    logic cmp;

    babreg_trim trim (
        .trim_clk (trim_clk),
        .rst_n    (rst_n[i]),
        .trim_en  (trim_en[i]),
        .pd       (1'b0),
        .fuse_code(fuse_code[i]),
        .cmp      (cmp),
        .div_code (div_code[i]),
        .strobe   (strobe[i]),
        .trim_code(trim_code[i]),
        .trim_done(trim_done[i])
    );

    babreg_model #(.CMP_OFFSET(OFFSET)) model (
        .vin     (1.8),
        .vref    (lane_vref),
        .vtrim   (TARGET),
        .iload   (1e-3),
        .gload   (0.0),
        .div_code(div_code[i]),
        .strobe  (strobe[i]),
        .pd      (1'b0),
        .vout    (model_vout),
        .cmp     (cmp),
        .pgood   ()
    );

    initial trip[i] = TARGET + OFFSET;
    always @* vout[i] = model_vout;
    always @(posedge strobe[i]) strobes[i]++;

    // hold the enable synchroniser set, as it may power up
    initial begin
      @hold_sync_set;
      force trim.enable_sync = 2'b11;
      @free_sync;
      release trim.enable_sync;
    end

    // reset, then release one input at the lane's phase
    initial begin
      @start;
      rst_n[i] = 1'b0;
      #(PERIOD / 10);
      if (ENABLE_LAST) rst_n[i] = 1'b1;
      else trim_en[i] = 1'b1;
      repeat (2) @(posedge trim_clk);
      #(PHASE);
      if (ENABLE_LAST) trim_en[i] = 1'b1;
      else rst_n[i] = 1'b1;
      released[i] = $realtime;
      strobes[i] = 0;
      $display("lane %0d: reference %+0.2f, offset %+0.2f mV, %s %0d ns after a rising edge", i,
               ERROR, 1000.0 * OFFSET, ENABLE_LAST ? "TRIM_EN raised" : "RST_N released", PHASE);

      // wait for TRIM_DONE, with a time-out at twice the limit
      done_at[i] = -1.0;
      fork
        begin
          fork
            begin
              wait (trim_done[i] === 1'b1);
              done_at[i] = $realtime;
            end
            #(2 * DONE_LIMIT);
          join_any
          disable fork;
        end
      join
      finished[i] = 1'b1;
    end
  end

  task automatic count_unknowns(input string what, input logic [11:0] outputs);
    int unknown = 0;
    for (int b = 0; b < 12; b++) if (outputs[b] !== 1'b0 && outputs[b] !== 1'b1) unknown++;
    reset_unknowns += unknown;
    $display("  %s: %s, %0d unknown output bits (%b)", unknown ? "FAIL" : "pass", what, unknown, outputs);
  endtask

  // Power-down lanes, each the trim logic on a model of its own: PD in the
  // middle of a search, PD high from power-up with the search enabled, and PD
  // with TRIM_EN low. They run once the searches above are judged.
  localparam int PD_LANES = 3;
  localparam int MID_SEARCH = 0;
  localparam int FROM_POWER_UP = 1;
  localparam int ENABLE_LOW = 2;
  localparam time PD_WIDTH = 10000;
  localparam time WAKE_WAIT = 15 * PERIOD;

  logic [PD_LANES-1:0]      pd_rst_n = 3'b100;
  logic [PD_LANES-1:0]      pd_trim_en = 3'b010;
  logic [PD_LANES-1:0]      pd = 3'b010;
  logic [PD_LANES-1:0][4:0] pd_fuse_code = {5'b00110, 5'b11010, 5'b00001};
  logic [PD_LANES-1:0][4:0] pd_div_code;
  logic [PD_LANES-1:0]      pd_strobe;
  logic [PD_LANES-1:0][4:0] pd_trim_code;
  logic [PD_LANES-1:0]      pd_trim_done;
  logic [PD_LANES-1:0]      pd_finished = '0;
  real                      pd_vout[PD_LANES];
  int                       pd_strobes[PD_LANES];
  int                       pd_dones[PD_LANES];
  event                     pd_start;

  function automatic string pd_case_name(input int k);
    if (k == MID_SEARCH) return "PD in mid-search";
    if (k == FROM_POWER_UP) return "PD from power-up";
    return "PD with TRIM_EN low";
  endfunction

  for (genvar k = 0; k < PD_LANES; k++) begin : pd_lane
    localparam real ERROR = (k == MID_SEARCH) ? 0.027 : (k == FROM_POWER_UP) ? -0.015 : 0.005;
    string name = pd_case_name(k);
    real  lane_vref = 0.9 * (1.0 + ERROR);
    real  model_vout;
    logic cmp;

    babreg_trim trim (
        .trim_clk (trim_clk),
        .rst_n    (pd_rst_n[k]),
        .trim_en  (pd_trim_en[k]),
        .pd       (pd[k]),
        .fuse_code(pd_fuse_code[k]),
        .cmp      (cmp),
        .div_code (pd_div_code[k]),
        .strobe   (pd_strobe[k]),
        .trim_code(pd_trim_code[k]),
        .trim_done(pd_trim_done[k])
    );

    babreg_model model (
        .vin     (1.8),
        .vref    (lane_vref),
        .vtrim   (TARGET),
        .iload   (1e-3),
        .gload   (0.0),
        .div_code(pd_div_code[k]),
        .strobe  (pd_strobe[k]),
        .pd      (pd[k]),
        .vout    (model_vout),
        .cmp     (cmp),
        .pgood   ()
    );

    always @* pd_vout[k] = model_vout;
    always @(posedge pd_strobe[k]) pd_strobes[k]++;
    always @(posedge pd_trim_done[k]) pd_dones[k]++;

    // check the power-down state: fuses on the divider, the search in reset
    task automatic check_held(input string when);
      check(pd_div_code[k] === encode(pd_fuse_code[k]),
            $sformatf("%s: FUSE_CODE on the divider %s", name, when));
      check(pd_strobe[k] === 1'b0, $sformatf("%s: STROBE low %s", name, when));
      check(pd_trim_done[k] === 1'b0, $sformatf("%s: TRIM_DONE low %s", name, when));
      check(pd_trim_code[k] === 5'b00000, $sformatf("%s: TRIM_CODE as in reset %s", name, when));
    endtask

    // hold PD for PD_WIDTH and check that VOUT collapses
    task automatic pulse_pd();
      pd[k] = 1'b1;
      #1;
      check_held("as PD rises");
      #(PD_WIDTH);
      check_held("after 10 us of PD");
      check(pd_vout[k] < 0.05, $sformatf("%s: VOUT %0.3f V after 10 us of PD", name, pd_vout[k]));
      pd[k] = 1'b0;
    endtask

    // after PD falls: no search, no TRIM_DONE, and VOUT awake on the fuse code
    task automatic check_wake();
      pd_strobes[k] = 0;
      pd_dones[k] = 0;
      #(WAKE_WAIT);
      check(pd_dones[k] == 0 && pd_trim_done[k] === 1'b0,
            $sformatf("%s: TRIM_DONE stays low for %0d us after PD falls", name, WAKE_WAIT / 1000));
      check(pd_strobes[k] == 0, $sformatf("%s: %0d strobes after PD falls, expected 0", name, pd_strobes[k]));
      check(pd_div_code[k] === encode(pd_fuse_code[k]), $sformatf("%s: FUSE_CODE still on the divider", name));
      check(pd_vout[k] > 1.5 * 0.95 && pd_vout[k] < 1.5 * 1.05,
            $sformatf("%s: VOUT awake at %0.4f V", name, pd_vout[k]));
    endtask

    // raise TRIM_EN, then judge the new search as the searches above are judged
    task automatic search_and_judge();
      real started, done_time, vout_found;
      logic [4:0] found;
      @(posedge trim_clk);
      #(PERIOD / 5);
      pd_trim_en[k] = 1'b1;
      started = $realtime;
      pd_strobes[k] = 0;
      done_time = -1.0;
      fork
        begin
          fork
            begin
              wait (pd_trim_done[k] === 1'b1);
              done_time = $realtime;
            end
            #(2 * DONE_LIMIT);
          join_any
          disable fork;
        end
      join
      check(done_time >= 0.0 && done_time - started <= DONE_LIMIT,
            $sformatf("%s: new search done %0.2f us after TRIM_EN rises, limit %0.0f us", name,
                      (done_time - started) / 1000.0, DONE_LIMIT / 1000.0));
      check(pd_strobes[k] == 5, $sformatf("%s: %0d strobes in the new search, expected 5", name, pd_strobes[k]));
      #(SETTLE);
      found = pd_div_code[k];
      vout_found = pd_vout[k];
      check(pd_trim_code[k] === encode(found), $sformatf("%s: TRIM_CODE in the fuse encoding", name));
      check(vout_found <= TARGET || found == 5'd0,
            $sformatf("%s: VOUT %0.5f V at the searched code %0d, trip %0.5f V", name, vout_found,
                      signed_code(encode(found)), TARGET));

      // fuse the next code up, which must be above the trip
      pd_fuse_code[k] = encode(found + 5'd1);
      pd_trim_en[k] = 1'b0;
      #(SETTLE);
      check(pd_vout[k] > TARGET || found == 5'd31,
            $sformatf("%s: VOUT %0.5f V at fuse code %0d, above the trip", name, pd_vout[k],
                      signed_code(pd_fuse_code[k])));
    endtask

    // power-up: PD high, RST_N low, TRIM_EN high on the second lane only
    initial begin
      #(PERIOD / 50);
      if (k == FROM_POWER_UP) begin
        check_held("at power-up with PD high and TRIM_CLK idle");
        check(pd_vout[k] < 0.05, $sformatf("%s: VOUT %0.3f V at power-up", name, pd_vout[k]));
        @start;
        repeat (2) @(posedge trim_clk);
        #(PERIOD / 3);
        pd_rst_n[k] = 1'b1;
        repeat (4) @(posedge trim_clk);
        #1;
        check_held("after RST_N is released with PD still high");
      end
    end

    initial begin
      @pd_start;
      case (k)
        MID_SEARCH: begin
          $display("%s: RST_N pulsed, TRIM_EN raised, PD at the second strobe", name);
          @(posedge trim_clk);
          pd_rst_n[k] = 1'b0;
          #(PERIOD / 5);
          pd_trim_en[k] = 1'b1;
          @(posedge trim_clk);
          #(PERIOD / 5);
          pd_rst_n[k] = 1'b1;
          pd_strobes[k] = 0;
          wait (pd_strobes[k] == 2);
          #(PERIOD / 2);
          pulse_pd();
          check_wake();
          $display("%s: TRIM_EN taken low over a rising edge and raised again", name);
          pd_trim_en[k] = 1'b0;
          search_and_judge();
        end
        FROM_POWER_UP: begin
          $display("%s: PD falls with TRIM_EN high since power-up", name);
          pd[k] = 1'b0;
          check_wake();
          $display("%s: TRIM_EN taken low over a rising edge and raised again", name);
          pd_trim_en[k] = 1'b0;
          search_and_judge();
        end
        default: begin
          $display("%s: PD pulsed with TRIM_EN low, then TRIM_EN raised", name);
          pulse_pd();
          check_wake();
          search_and_judge();
        end
      endcase
      pd_finished[k] = 1'b1;
    end
  end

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
        .pd       (1'b0),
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
      #(3 * PERIOD);
      count_unknowns($sformatf("in reset, TRIM_CLK %s, TRIM_EN %s", clock_state, enable_state),
                     {reset_div, reset_strobe, reset_code, reset_done});
      if (RUNNING) begin
        #(7 * PERIOD);
        count_unknowns($sformatf("after reset, TRIM_CLK running, TRIM_EN %s", enable_state),
                       {reset_div, reset_strobe, reset_code, reset_done});
      end
    end
  end

  // release the reset test's RST_N
  initial #(4 * PERIOD + 700) reset_n = 1'b1;

  initial begin
    for (int i = 0; i < LANES; i++) fuse_code[i] = 5'(7 * i + 3);

    // power-up without reset, TRIM_EN low and the clock idle
    #(PERIOD / 50);
    $display("power-up with TRIM_EN low and TRIM_CLK idle");
    for (int i = 0; i < LANES; i++) begin
      check(div_code[i] === encode(fuse_code[i]), $sformatf("lane %0d: FUSE_CODE on the divider", i));
      check(strobe[i] === 1'b0, $sformatf("lane %0d: STROBE low", i));
    end

    $display("the same with the enable synchroniser powered up set");
    ->hold_sync_set;
    #(PERIOD / 50);
    for (int i = 0; i < LANES; i++) begin
      check(div_code[i] === encode(fuse_code[i]), $sformatf("lane %0d: FUSE_CODE on the divider", i));
      check(strobe[i] === 1'b0, $sformatf("lane %0d: STROBE low", i));
    end
    ->free_sync;

    // search on every lane
    #(PERIOD / 50);
    $display("searches");
    clock_on = 1'b1;
    ->start;
    wait (&finished);

    // The last decision lands with TRIM_DONE, so VOUT is left to settle first.
    #(SETTLE);
    for (int i = 0; i < LANES; i++) begin
      check(done_at[i] >= 0.0 && done_at[i] - released[i] <= DONE_LIMIT,
            $sformatf("lane %0d: TRIM_DONE %0.2f us after the release, limit %0.0f us", i,
                      (done_at[i] - released[i]) / 1000.0, DONE_LIMIT / 1000.0));
      check(strobes[i] == 5, $sformatf("lane %0d: %0d strobes, expected 5", i, strobes[i]));
      check(strobe[i] === 1'b0, $sformatf("lane %0d: STROBE low after the search", i));
      check(trim_code[i] === encode(div_code[i]), $sformatf("lane %0d: TRIM_CODE in the fuse encoding", i));
    end

    // hand over to the searched code with TRIM_CLK stopped, once the model has
    // settled on that code, so that the check below sees only the handover
    clock_on = 1'b0;
    #(SETTLE);
    $display("TRIM_EN dropped with TRIM_CLK stopped, the search result fused");
    searched = div_code;
    foreach (vout_searched[i]) vout_searched[i] = vout[i];
    for (int i = 0; i < LANES; i++) fuse_code[i] = trim_code[i];
    trim_en = '0;
    #1;
    for (int i = 0; i < LANES; i++) begin
      check(div_code[i] === searched[i], $sformatf("lane %0d: divider keeps code %0d", i, searched[i]));
      check(strobe[i] === 1'b0, $sformatf("lane %0d: STROBE low", i));
    end

    // The model's VOUT rises with the divider code, so the searched code is the
    // highest at or below the trip exactly when the next code is above it.
    #(SETTLE);
    for (int i = 0; i < LANES; i++) begin
      check(vout[i] - vout_searched[i] < 1e-4 && vout_searched[i] - vout[i] < 1e-4,
            $sformatf("lane %0d: VOUT moves %0.3f mV at the handover", i, 1000.0 * (vout[i] - vout_searched[i])));
      check(vout[i] <= trip[i] || searched[i] == 5'd0,
            $sformatf("lane %0d: VOUT %0.5f V at fuse code %0d, trip %0.5f V", i, vout[i],
                      signed_code(trim_code[i]), trip[i]));
      check(vout[i] > 1.5 * 0.99 && vout[i] < 1.5 * 1.01,
            $sformatf("lane %0d: VOUT within 1 %% of 1.5 V after the trim", i));
    end

    $display("FUSE_CODE one step above the searched code");
    for (int i = 0; i < LANES; i++) fuse_code[i] = encode(searched[i] + 5'd1);
    #1;
    for (int i = 0; i < LANES; i++) begin
      check(div_code[i] === encode(fuse_code[i]), $sformatf("lane %0d: divider follows FUSE_CODE at once", i));
      check(trim_code[i] === encode(searched[i]), $sformatf("lane %0d: TRIM_CODE holds the search result", i));
    end
    #(SETTLE);
    for (int i = 0; i < LANES; i++)
      check(vout[i] > trip[i] || searched[i] == 5'd31,
            $sformatf("lane %0d: VOUT %0.5f V at fuse code %0d, above the trip", i, vout[i],
                      signed_code(fuse_code[i])));

    $display("power-down");
    clock_on = 1'b1;
    ->pd_start;
    wait (&pd_finished);

    $display("%0d checks, %0d failed", checks, failures);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

endmodule
