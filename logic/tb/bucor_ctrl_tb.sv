`timescale 1ns / 1ps
// Self-checking testbench of bucor_ctrl around a model of the buffer's settling.
module bucor_ctrl_tb;

  localparam real CLOCK_NS = 50.0;
  localparam real TO_FAST_NS = 1465.0;  // modeswitch, signoff run signoff/bucor.toml, ss_hot
  localparam real TO_LP_NS = 2345.0;  // modeswitch, signoff run signoff/bucor.toml, ss_hot
  localparam int FAST_CYCLES = 44;  // ceil(1.5 x TO_FAST_NS / CLOCK_NS)
  localparam int LP_CYCLES = 71;  // ceil(1.5 x TO_LP_NS / CLOCK_NS)
  localparam int CYCLE_LIMIT = 400000;  // watchdog, well above the stimulus below
  localparam int RANDOM_SEGMENTS = 3000;

  logic clk = 1'b0;
  logic rst_n = 1'bx;  // the first assertion must be an edge, as at power-up
  logic burst_req = 1'bx;
  logic fast;
  logic ready;
  logic settled;
  logic settled_mode;

  int seed = 1;
  int cycle = 0;
  int failures = 0;
  int unknown_outputs = 0;
  bit reset_seen = 1'b0;

  // DESIGN AND BUFFER MODEL
  bucor_ctrl dut (
      .clk(clk),
      .rst_n(rst_n),
      .burst_req(burst_req),
      .fast(fast),
      .ready(ready)
  );

  bucor_settle_model #(
      .TO_FAST_NS(TO_FAST_NS),
      .TO_LP_NS(TO_LP_NS)
  ) buffer (
      .fast(fast),
      .settled(settled),
      .settled_mode(settled_mode)
  );

  always #(CLOCK_NS / 2) clk = ~clk;

  // REFERENCE MODEL
  // The reference counts edges since the mode last changed, where the design counts down.
  logic model_sync_first, model_sync_second;
  logic model_fast, model_ready;
  int mode_cycle;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      model_sync_first = 1'b0;
      model_sync_second = 1'b0;
      model_fast = 1'b0;
      model_ready = 1'b0;
      mode_cycle = cycle;
    end else begin
      if (model_sync_second !== model_fast) begin
        if (model_sync_second === 1'b1) begin
          model_fast = 1'b1;
          model_ready = 1'b0;
          mode_cycle = cycle;
        end else if (model_ready) begin
          model_ready = 1'b0;
        end else begin
          model_fast = 1'b0;
          mode_cycle = cycle;
        end
      end else if (cycle - mode_cycle >= (model_fast ? FAST_CYCLES : LP_CYCLES)) begin
        model_ready = 1'b1;
      end
      model_sync_second = model_sync_first;
      model_sync_first = burst_req;
    end
  end

  always @(posedge clk) cycle <= cycle + 1;

  // CHECKS
  int fast_bursts = 0;
  int lp_returns = 0;
  logic last_ready = 1'b0;

  // Icarus reads $isunknown on a concatenation wrongly, so the bits are reduced by hand.
  function automatic bit unknown(input logic first, input logic second);
    return (first ^ second) === 1'bx;
  endfunction

  task automatic fail(input string what);
    failures++;
    if (failures <= 20) $display("cycle %0d: %s", cycle, what);
  endtask

  task automatic check_outputs;
    if (!reset_seen) return;
    if (unknown(fast, ready)) begin
      unknown_outputs++;
      if (unknown_outputs <= 20) $display("cycle %0d: fast %b ready %b after reset", cycle, fast, ready);
      return;
    end
    if (fast !== model_fast) fail($sformatf("fast %b, reference %b", fast, model_fast));
    if (ready !== model_ready) fail($sformatf("ready %b, reference %b", ready, model_ready));
    if (ready && !settled) fail("ready high while the buffer is still settling");
    if (ready && settled_mode !== fast) fail("ready high while fast differs from the settled mode");
    if (ready && !last_ready) begin
      if (fast) fast_bursts++;
      else lp_returns++;
    end
    last_ready = ready;
  endtask

  always @(negedge clk) check_outputs();

  // Outputs must be known and low as soon as reset is asserted, without a clock edge.
  always @(negedge rst_n) begin
    reset_seen = 1'b1;
    #1;
    if (unknown(fast, ready)) unknown_outputs++;
    else if (fast || ready) fail("fast or ready high in reset");
  end

  always @(posedge clk)
    if (cycle > CYCLE_LIMIT) begin
      $display("watchdog: the stimulus did not end within %0d cycles", CYCLE_LIMIT);
      $fatal(1);
    end

  // STIMULUS
  task automatic hold(input logic level, input int cycles);
    burst_req = level;
    repeat (cycles) @(posedge clk);
    #5;
  endtask

  // Assert reset at any point of the cycle, and release it away from the clock edge.
  task automatic pulse_reset(input int offset_ps, input int cycles);
    #(offset_ps * 1ps);
    rst_n = 1'b0;
    repeat (cycles) @(posedge clk);
    #20;
    rst_n = 1'b1;
    @(posedge clk);
    #5;
  endtask

  function automatic int pick(input int low, input int high);
    return low + ($unsigned($random(seed)) % (high - low + 1));
  endfunction

  int length;

  initial begin
    // Power-up with the request unknown in reset
    #1;
    rst_n = 1'b0;
    #6;
    repeat (4) @(posedge clk);
    #5;
    burst_req = 1'b0;
    #15;
    rst_n = 1'b1;
    @(posedge clk);
    #5;
    hold(1'b0, LP_CYCLES + 10);

    // Long bursts
    hold(1'b1, 300);
    hold(1'b0, 300);
    hold(1'b1, FAST_CYCLES + 3);
    hold(1'b0, LP_CYCLES + 3);

    // Short requests and short gaps
    for (int width = 1; width <= 4; width++) begin
      hold(1'b1, width);
      hold(1'b0, LP_CYCLES + 10);
    end
    hold(1'b1, FAST_CYCLES + 10);
    for (int width = 1; width <= 4; width++) begin
      hold(1'b0, width);
      hold(1'b1, FAST_CYCLES + 10);
    end

    // Requests that toggle during a count
    for (int at = 1; at <= FAST_CYCLES + 3; at++) begin
      hold(1'b1, at);
      hold(1'b0, LP_CYCLES + 10);
    end
    for (int at = 1; at <= LP_CYCLES + 3; at++) begin
      hold(1'b1, FAST_CYCLES + 10);
      hold(1'b0, at);
    end
    hold(1'b1, FAST_CYCLES + 10);
    hold(1'b0, LP_CYCLES + 10);

    // Reset in the middle of each count and of a burst
    for (int at = 1; at <= LP_CYCLES + 3; at += 6) begin
      hold(1'b1, at);
      pulse_reset(pick(0, 49999), pick(1, 3));
      hold(1'b1, LP_CYCLES + FAST_CYCLES + 10);
      hold(1'b0, at);
      pulse_reset(pick(0, 49999), pick(1, 3));
      hold(1'b0, LP_CYCLES + 10);
    end

    // Random segments, weighted towards the counts
    for (int segment = 0; segment < RANDOM_SEGMENTS; segment++) begin
      case (pick(0, 9))
        0, 1, 2: length = pick(1, 5);
        3, 4: length = pick(FAST_CYCLES - 3, FAST_CYCLES + 5);
        5, 6: length = pick(LP_CYCLES - 3, LP_CYCLES + 5);
        7: length = pick(100, 200);
        default: length = pick(1, LP_CYCLES + 10);
      endcase
      if (pick(0, 49) == 0) pulse_reset(pick(0, 49999), pick(1, 3));
      hold(pick(0, 1) == 1, length);
    end
    hold(1'b0, LP_CYCLES + 10);

    // A bench that never saw ready rise in each mode has checked nothing.
    if (fast_bursts < 50 || lp_returns < 50) begin
      $display("too few ready rises (%0d in fast, %0d in low power)", fast_bursts, lp_returns);
      failures++;
    end

    $display("cycles = %0d", cycle);
    $display("ready rises in fast = %0d", fast_bursts);
    $display("ready rises in low power = %0d", lp_returns);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("bench finished");
    $finish;
  end

endmodule
