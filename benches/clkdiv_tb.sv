`timescale 1ns / 1ps

module clkdiv_tb;

  localparam realtime PERIOD = 100_000.0;   // 10 kHz
  localparam realtime HALF = PERIOD / 2;
  localparam realtime TOLERANCE = 0.001;    // one step of the timescale
  localparam realtime NEAR = 5.0;           // ns from a clock edge

  // A change of the wanted mode moves the select no sooner than the falling edge 1.5 periods
  // later, after both flops, and the two modes agree for one more period after a switch-over,
  // so the old mode must show until 2.5 periods after the change. The first flop's edge, the
  // second flop and the wait for both clocks low take at most 1 + 1 + 1.5 periods, so the
  // new mode must show from 3.5 periods after the change.
  localparam realtime KEPT = 2.5 * PERIOD;
  localparam realtime LATENCY = 3.5 * PERIOD;

  localparam int SHOWN = 5;                 // failing times printed

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic div = 1'b0;
  wire clk_out;

  clkdiv dut (.clk, .rst_n, .div, .clk_out);

  // SETTINGS AND SEEDS
  integer seed = 1;
  integer periods_wanted = 10_000;
  integer clock_state, div_state, reset_state;
  realtime phase;                           // first rising edge of clk
  integer periods = 0;

  initial begin
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("periods=%d", periods_wanted));
    clock_state = 3 * seed + 1;
    div_state = 3 * seed + 2;
    reset_state = 3 * seed + 3;
  end

  task automatic draw(inout integer state, input real low, input real high, output real value);
    value = low + (high - low) * (($random(state) & 32'h7fffffff) / 2147483648.0);
  endtask

  // Short stays run from a fiftieth of a period to a few periods, so many changes never
  // reach the select. One wait in five is moved to within NEAR of a clock edge.
  task automatic stay(inout integer state, input real short_low, input real short_high,
                      input real long_low, input real long_high);
    real pick, length, target, edge_time;

    draw(state, 0, 1, pick);
    if (pick < 0.5)
      draw(state, short_low * PERIOD, short_high * PERIOD, length);
    else
      draw(state, long_low * PERIOD, long_high * PERIOD, length);
    target = $realtime + length;

    draw(state, 0, 1, pick);
    if (pick < 0.2) begin
      edge_time = phase + HALF * $ceil((target - phase) / HALF);
      draw(state, -NEAR, NEAR, pick);
      target = edge_time + pick;
    end

    #(target - $realtime);
  endtask

  // CLOCK
  initial begin
    #0;
    draw(clock_state, 1.0, PERIOD, phase);
    #(phase);
    forever begin
      clk = 1'b1;
      periods = periods + 1;
      #(HALF);
      clk = 1'b0;
      #(HALF);
    end
  end

  // DIV
  integer mode_changes = 0;

  initial begin : div_stimulus
    real first;

    #1;
    draw(div_state, 0, 1, first);
    div = first < 0.5;
    forever begin
      stay(div_state, 0.02, 3.0, 5.0, 80.0);
      div = ~div;
      mode_changes = mode_changes + 1;
    end
  end

  // RESET
  // The power-up reset is held for at least four periods, as rst_n needs. Later resets
  // can be of any length.
  integer resets = 1;
  logic powered_up = 1'b0;
  real power_up;

  initial begin
    #1;
    draw(reset_state, 4.0 * PERIOD, 6.0 * PERIOD, power_up);
    #(power_up);
    rst_n = 1'b1;
    powered_up = 1'b1;
    forever begin
      stay(reset_state, 10.0, 60.0, 60.0, 400.0);
      rst_n = 1'b0;
      resets = resets + 1;
      stay(reset_state, 0.02, 6.0, 6.0, 60.0);
      rst_n = 1'b1;
    end
  end

  // NEAR-EDGE CHANGES
  integer near_edge_changes = 0;

  function automatic real edge_distance(input realtime moment);
    real offset;
    offset = moment - phase - HALF * $floor((moment - phase) / HALF);
    edge_distance = (offset < HALF - offset) ? offset : HALF - offset;
  endfunction

  always @(div, rst_n)
    if ($realtime > phase && edge_distance($realtime) <= NEAR)
      near_edge_changes = near_edge_changes + 1;

  // REFERENCE MODEL
  // wanted is 1 for clk/2. kept_mode is the mode that was settled before the latest burst
  // of changes, and holds from kept_from to kept_until.
  logic wanted = 1'b0;
  realtime changed_at = 0.0;
  logic kept_mode = 1'b0;
  realtime kept_from = 0.0;
  realtime kept_until = -1.0;

  always @(div, rst_n) begin : model
    logic next_mode;

    next_mode = (rst_n === 1'b1) && (div === 1'b1);
    if (next_mode !== wanted) begin
      if ($realtime >= changed_at + LATENCY) begin
        kept_mode = wanted;
        kept_from = changed_at + LATENCY;
        kept_until = $realtime + KEPT;
      end
      wanted = next_mode;
      changed_at = $realtime;
    end
  end

  // Mode that clk_out must show from start to finish: 0 for clk, 1 for clk/2, -1 for
  // either while a switch-over may be under way.
  function automatic int mode_over(input realtime start, input realtime finish);
    if (start >= changed_at + LATENCY)
      mode_over = wanted;
    else if (start >= kept_from && finish < kept_until)
      mode_over = kept_mode;
    else
      mode_over = -1;
  endfunction

  // FAILURES AND UNKNOWNS
  integer failures = 0;
  integer unknowns = 0;

  task automatic fail(input string text);
    failures = failures + 1;
    if (failures <= SHOWN)
      $display("failure at %0.3f ns: %s", $realtime, text);
  endtask

  task automatic unknown(input string text);
    unknowns = unknowns + 1;
    if (unknowns <= SHOWN)
      $display("unknown at %0.3f ns: %s", $realtime, text);
  endtask

  // PHASE CHECK
  logic level = 1'bx;
  logic edge_known = 1'b0;
  realtime last_edge;
  integer checked_phases = 0;

  task automatic check_phase(input realtime start, input realtime finish, input logic was);
    realtime width;
    int mode;
    string name;

    width = finish - start;
    mode = mode_over(start, finish);
    name = was ? "high" : "low";
    if (width < HALF - TOLERANCE)
      fail($sformatf("%s time of %0.3f ns, shorter than half a period", name, width));
    else if (mode == 0 && width > HALF + TOLERANCE)
      fail($sformatf("%s time of %0.3f ns in the clk mode", name, width));
    else if (mode == 1 && (width < PERIOD - TOLERANCE || width > PERIOD + TOLERANCE))
      fail($sformatf("%s time of %0.3f ns in the clk/2 mode", name, width));
    if (mode >= 0)
      checked_phases = checked_phases + 1;
  endtask

  always @(clk_out) begin
    if (powered_up && $isunknown(clk_out))
      unknown($sformatf("clk_out went to %b", clk_out));
    if ($isunknown(clk_out) || $isunknown(level))
      edge_known = 1'b0;
    else begin
      if (edge_known)
        check_phase(last_edge, $realtime, level);
      last_edge = $realtime;
      edge_known = 1'b1;
    end
    level = clk_out;
  end

  // LEVEL SAMPLES
  // clk_out is sampled in the middle of every half period of clk. In the clk mode it must
  // equal clk, and in the clk/2 mode it must differ from the sample one period earlier,
  // which also catches an output that stops.
  logic [1:0] earlier = 2'bxx;              // samples a half and a whole period back
  integer checked_samples = 0;

  initial begin
    #1;
    #(phase - 1 + HALF / 2);
    forever begin
      if (powered_up) begin
        if ($isunknown(clk_out))
          unknown($sformatf("clk_out sampled as %b", clk_out));
        else begin
          if (mode_over($realtime, $realtime) == 0) begin
            checked_samples = checked_samples + 1;
            if (clk_out !== clk)
              fail($sformatf("clk_out is %b while clk is %b in the clk mode", clk_out, clk));
          end
          if (mode_over($realtime - PERIOD, $realtime) == 1 && !$isunknown(earlier[1])) begin
            checked_samples = checked_samples + 1;
            if (clk_out === earlier[1])
              fail($sformatf("clk_out stayed %b for a period in the clk/2 mode", clk_out));
          end
        end
      end
      earlier = {earlier[0], clk_out};
      #(HALF);
    end
  end

  // RESULTS
  initial begin
    #1;
    wait (periods == periods_wanted);
    #(HALF + HALF / 2 + 1.0);
    $display("periods = %0d", periods);
    $display("mode_changes = %0d", mode_changes);
    $display("resets = %0d", resets);
    $display("near_edge_changes = %0d", near_edge_changes);
    $display("checked_phases = %0d", checked_phases);
    $display("checked_samples = %0d", checked_samples);
    $display("failures = %0d", failures);
    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
