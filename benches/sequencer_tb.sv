// Self-checking testbench of the sequencer RTL against a cycle model of its timing
`timescale 1ns/10ps

module sequencer_tb;

  localparam real PERIOD = 25.0;
  localparam int SYNC_EDGES = 2;
  localparam int SETTLE_CYCLES = 120;
  localparam int READY_CYCLES = 320;
  localparam int PHASE_CASES = 32;
  localparam real SHORT_LOW = 10.0;

  logic clk = 1'b0;
  logic rst_n;
  logic enable;
  logic test;
  wire bias_en;
  wire settle;
  wire inject;
  wire ready;

  integer seed = 1729;

  sequencer dut (
    .clk(clk),
    .rst_n(rst_n),
    .enable(enable),
    .test(test),
    .bias_en(bias_en),
    .settle(settle),
    .inject(inject),
    .ready(ready)
  );

  always #(PERIOD / 2) clk = ~clk;

  realtime last_edge = 0.0;
  always @(posedge clk) last_edge = $realtime;

  // Reference model
  // The channel counts rising clock edges from the moment rst_n and enable are both high. Any low on either
  // restarts the count from zero, however short.
  wire alive = rst_n & enable;
  int edges = 0;

  always @(negedge alive) edges = 0;
  always @(posedge clk) if (alive === 1'b1 && edges < 1000) edges = edges + 1;

  wire model_bias_en = alive && edges >= SYNC_EDGES;
  wire model_settle = model_bias_en && edges < SYNC_EDGES + SETTLE_CYCLES;
  wire model_ready = alive && edges >= SYNC_EDGES + READY_CYCLES;
  wire model_inject = test && model_ready;

  // Bookkeeping
  string case_name = "";
  string missed = "";
  int cases = 0;
  int checks = 0;
  int failures = 0;
  int case_failures = 0;
  int differences[4];
  bit checking = 1'b0;

  function automatic string output_name(input int index);
    case (index)
      3: return "bias_en";
      2: return "settle";
      1: return "inject";
      default: return "ready";
    endcase
  endfunction

  // Every output is compared with the model on a 1 ns grid. The grid sits 0.37 ns off the 50 ps grid on which
  // every stimulus and clock edge falls, so a sample never races an input change.
  task automatic compare_with_model;
    logic [3:0] actual;
    logic [3:0] expected;
    actual = {bias_en, settle, inject, ready};
    expected = {model_bias_en, model_settle, model_inject, model_ready};
    for (int index = 0; index < 4; index++)
      if (actual[index] !== expected[index]) begin
        if (differences[index] == 0)
          $display("  %s: %s is %b at %0.2f ns, the model gives %b", case_name, output_name(index),
                   actual[index], $realtime, expected[index]);
        differences[index]++;
      end
  endtask

  initial begin
    #0.37;
    forever begin
      if (checking) compare_with_model();
      #1;
    end
  end

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      case_failures++;
      $display("  %s: %s", case_name, what);
    end
  endtask

  task automatic start_case(input string name);
    case_name = name;
    case_failures = 0;
    for (int index = 0; index < 4; index++) differences[index] = 0;
    cases++;
  endtask

  task automatic end_case;
    for (int index = 0; index < 4; index++)
      check(differences[index] == 0,
            $sformatf("%s differs from the model at %0d samples", output_name(index), differences[index]));
    if (case_failures == 0) begin
      $display("pass %s", case_name);
    end else begin
      $display("miss %s", case_name);
      missed = {missed, " ", case_name};
    end
  endtask

  // Output edges
  realtime bias_rise;
  realtime bias_fall;
  realtime settle_rise;
  realtime settle_fall;
  realtime ready_rise;
  realtime ready_fall;
  realtime inject_first_rise;

  always @(posedge bias_en) bias_rise = $realtime;
  always @(negedge bias_en) bias_fall = $realtime;
  always @(posedge settle) settle_rise = $realtime;
  always @(negedge settle) settle_fall = $realtime;
  always @(posedge ready) ready_rise = $realtime;
  always @(negedge ready) ready_fall = $realtime;
  always @(posedge inject) if (inject_first_rise < 0) inject_first_rise = $realtime;

  task automatic clear_edges;
    bias_rise = -1.0;
    bias_fall = -1.0;
    settle_rise = -1.0;
    settle_fall = -1.0;
    ready_rise = -1.0;
    ready_fall = -1.0;
    inject_first_rise = -1.0;
  endtask

  function automatic bit near(input realtime actual, input realtime expected);
    return actual >= 0.0 && actual > expected - 0.001 && actual < expected + 0.001;
  endfunction

  task automatic check_time(input string what, input realtime actual, input realtime expected);
    if (actual < 0.0) check(1'b0, $sformatf("%s never seen, expected at %0.2f ns", what, expected));
    else check(near(actual, expected), $sformatf("%s at %0.2f ns, expected at %0.2f ns", what, actual, expected));
  endtask

  // Stimulus
  task automatic at_phase(input real phase);
    @(posedge clk);
    #(phase);
  endtask

  task automatic power_down;
    at_phase(3.0);
    enable = 1'b0;
    test = 1'b0;
    rst_n = 1'b1;
    repeat (4) @(posedge clk);
  endtask

  function automatic real random_phase;
    return 0.5 + 0.05 * ($unsigned($random(seed)) % 481);
  endfunction

  // Called in the same time step as the input that starts the count. Waits out the whole power-up by clock
  // edges and checks each output edge against the first rising clock edge after that moment.
  task automatic check_power_up(input string from);
    realtime bias_edge;
    bias_edge = last_edge + SYNC_EDGES * PERIOD;
    clear_edges();
    repeat (SYNC_EDGES + READY_CYCLES + 2) @(posedge clk);
    #1;
    check_time({"bias_en rise ", from}, bias_rise, bias_edge);
    check_time({"settle rise ", from}, settle_rise, bias_edge);
    check_time({"settle fall ", from}, settle_fall, bias_edge + SETTLE_CYCLES * PERIOD);
    check_time({"ready rise ", from}, ready_rise, bias_edge + READY_CYCLES * PERIOD);
    check(bias_fall < 0.0 && ready_fall < 0.0, {"bias_en or ready fell during the power-up ", from});
  endtask

  // Toggles test at seeded random gaps and phases for a number of clock cycles
  task automatic toggle_test(input int cycles);
    int elapsed;
    int gap;
    elapsed = 0;
    while (elapsed < cycles) begin
      gap = 1 + $unsigned($random(seed)) % 8;
      elapsed += gap;
      repeat (gap - 1) @(posedge clk);
      at_phase(random_phase());
      test = ~test;
    end
  endtask

  // Cases
  string moment_names[3] = '{"during_settle", "after_settle", "after_ready"};
  int moment_cycles[3] = '{40, 200, 330};
  string placement_names[3] = '{"high_phase", "falling_edge", "low_phase"};
  real placement_phases[3] = '{1.5, 7.5, 13.5};

  initial begin
    realtime low_start;
    real rise_phase;
    real fall_phase;
    int hold;

    // Reset asserted 2 ns after the inputs start unknown, then every state of enable and test
    start_case("reset");
    #2.0;
    rst_n = 1'b0;
    enable = 1'b0;
    test = 1'b0;
    checking = 1'b1;
    for (int state = 0; state < 4; state++) begin
      at_phase(3.0 + 4.0 * state);
      {enable, test} = state[1:0];
      repeat (8) @(posedge clk);
    end
    at_phase(7.5);
    rst_n = 1'b1;
    check_power_up("after rst_n release");
    end_case();

    start_case("power_up");
    power_down();
    at_phase(5.0);
    enable = 1'b1;
    check_power_up("after enable");
    repeat (60) @(posedge clk);
    #1;
    check({bias_en, settle, ready} === 3'b101, "outputs moved while ready");
    end_case();

    start_case("inject_with_test_high");
    power_down();
    at_phase(2.0);
    test = 1'b1;
    at_phase(16.0);
    enable = 1'b1;
    check_power_up("after enable");
    check_time("inject rise", inject_first_rise, ready_rise);
    for (int toggle = 0; toggle < 6; toggle++) begin
      at_phase(3.3 + 3.0 * toggle);
      test = ~test;
      #0.5;
      check(inject === test, "inject does not follow test once ready");
    end
    end_case();

    start_case("test_toggling_while_acquiring");
    power_down();
    at_phase(11.0);
    enable = 1'b1;
    fork
      check_power_up("after enable");
      toggle_test(SYNC_EDGES + READY_CYCLES);
    join
    check(inject_first_rise < 0.0 || inject_first_rise >= ready_rise, "inject rose before ready");
    toggle_test(60);
    end_case();

    // Enable low for 10 ns between two clock edges: the channel must restart in full from the next edges
    for (int moment = 0; moment < 3; moment++)
      for (int placement = 0; placement < 3; placement++) begin
        start_case({"short_low_", moment_names[moment], "_", placement_names[placement]});
        power_down();
        test = moment == 2;
        at_phase(4.0);
        enable = 1'b1;
        repeat (moment_cycles[moment]) @(posedge clk);
        #(placement_phases[placement]);
        clear_edges();
        low_start = $realtime;
        enable = 1'b0;
        #(SHORT_LOW);
        check_time("bias_en fall on the short low", bias_fall, low_start);
        if (moment == 0) check_time("settle fall on the short low", settle_fall, low_start);
        if (moment == 2) check_time("ready fall on the short low", ready_fall, low_start);
        enable = 1'b1;
        check_power_up("after the short low");
        end_case();
      end

    // rst_n asserted during the count, for three cycles and for 10 ns
    for (int moment = 0; moment < 3; moment++) begin
      start_case({"reset_", moment_names[moment]});
      power_down();
      at_phase(9.0);
      enable = 1'b1;
      repeat (moment_cycles[moment] + 20) @(posedge clk);
      #6.0;
      clear_edges();
      low_start = $realtime;
      rst_n = 1'b0;
      #0.2;
      check_time("bias_en fall on rst_n", bias_fall, low_start);
      repeat (3) @(posedge clk);
      #17.3;
      check(bias_en === 1'b0 && ready === 1'b0 && settle === 1'b0, "outputs high during reset");
      rst_n = 1'b1;
      check_power_up("after rst_n release");
      end_case();
    end

    start_case("reset_short_low_after_settle");
    power_down();
    at_phase(9.0);
    enable = 1'b1;
    repeat (150) @(posedge clk);
    #14.0;
    clear_edges();
    low_start = $realtime;
    rst_n = 1'b0;
    #(SHORT_LOW);
    check_time("bias_en fall on rst_n", bias_fall, low_start);
    rst_n = 1'b1;
    check_power_up("after rst_n release");
    end_case();

    // Enable falling during settle, after settle and after ready, then low for 20 cycles
    for (int moment = 0; moment < 3; moment++) begin
      start_case({"enable_fall_", moment_names[moment]});
      power_down();
      test = 1'b1;
      at_phase(19.0);
      enable = 1'b1;
      repeat (moment_cycles[moment] + 50) @(posedge clk);
      #9.1;
      clear_edges();
      low_start = $realtime;
      enable = 1'b0;
      #0.2;
      check_time("bias_en fall", bias_fall, low_start);
      check(settle === 1'b0 && ready === 1'b0 && inject === 1'b0, "settle, ready or inject high after enable fell");
      repeat (20) @(posedge clk);
      check(bias_fall == low_start && bias_rise < 0.0 && settle_rise < 0.0 && ready_rise < 0.0,
            "an output rose while enable was low");
      at_phase(21.6);
      enable = 1'b1;
      check_power_up("after enable returned");
      end_case();
    end

    // Enable edges at seeded random clock phases: a full power-up, then a second one cut short at random
    for (int index = 0; index < PHASE_CASES; index++) begin
      rise_phase = random_phase();
      fall_phase = random_phase();
      start_case($sformatf("enable_phase_%0d_rise_%0.2f_fall_%0.2f", index, rise_phase, fall_phase));
      power_down();
      test = $random(seed);
      at_phase(rise_phase);
      enable = 1'b1;
      check_power_up("after enable");
      repeat ($unsigned($random(seed)) % 20) @(posedge clk);
      at_phase(fall_phase);
      clear_edges();
      low_start = $realtime;
      enable = 1'b0;
      #0.2;
      check_time("bias_en fall", bias_fall, low_start);
      repeat (6) @(posedge clk);
      at_phase(random_phase());
      enable = 1'b1;
      hold = 1 + $unsigned($random(seed)) % 340;
      repeat (hold) @(posedge clk);
      at_phase(random_phase());
      enable = 1'b0;
      repeat (6) @(posedge clk);
      end_case();
    end

    checking = 1'b0;
    $display("cases = %0d", cases);
    $display("checks = %0d", checks);
    if (missed == "") $display("missed cases: none");
    else $display("missed cases:%s", missed);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
