// Self-checking testbench of petlux_ctrl against a timeline model of the window counter

`timescale 1ps / 1ps

module tb_petlux_ctrl;

  localparam int PulseHigh = 2_000;
  localparam int MinGap = 10_000;
  localparam int FastHigh = 1_340;
  localparam int EdgeGuard = 3_000;
  localparam int HistoryDepth = 1 << 21;

  // Sample points counted in clk rising edges after pd falls: two for the reset synchroniser
  // and 16 settle cycles, then the first window starts. A sample taken at edge k holds the pulses
  // seen by edge k-2 because of the two-flop count synchroniser.
  localparam int FirstStart = 18;
  localparam int SyncLatency = 2;
  localparam int Step = 64;

  // In the low-light range the dark is declared this many steps after the first boundary.
  localparam int DarkSteps = 8192;

  logic        clk = 1'b0;
  logic        pd = 1'b0;
  logic        pulse = 1'b0;
  logic [1:0]  wsel = 2'd0;
  logic        range = 1'b0;
  logic [15:0] count;
  logic        ovf;
  logic        ready;

  petlux_ctrl dut (.clk, .pd, .pulse, .wsel, .range, .count, .ovf, .ready);

`ifdef SDF_FILE
  initial $sdf_annotate(`SDF_FILE, dut);

  // The routed netlist takes about 4 ns at the slow corner to clear its outputs.
  localparam int ClearTime = 10_000;
`else
  localparam int ClearTime = 500;
`endif

  int unsigned failures = 0;
  int unsigned checks = 0;
  int unsigned case_failures = 0;
  int unsigned missed_cases = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      case_failures++;
      if (failures <= 20)
        $display("FAIL at %0t ps: %s", $time, what);
    end
  endtask

  // Clock

  int clk_half = 10_000;

  always #clk_half clk = ~clk;

  // Pulse source

  // The design counts falling edges of pulse. In the slow modes those stay 3 ns or more away
  // from every rising clk edge, also on the routed netlist with its delays, so the model's
  // tally at an edge is exactly what the DUT captured there and the comparison needs no
  // tolerance. The fast mode draws every period at random between its bounds with the front
  // end's high time, so edges fall at every phase against clk.
  int  pulse_gap = 0;
  bit  pulse_random = 1'b0;
  int  fast_min = 0;
  int  fast_max = 0;
  int  seed = 20240611;
  bit  source_idle;

  initial begin
    int gap, high, phase;

    forever begin
      source_idle = 1'b1;
      wait (pulse_gap != 0 || fast_min != 0);
      source_idle = 1'b0;
      if (fast_min != 0) begin
        gap = fast_min + {$random(seed)} % (fast_max - fast_min + 1);
        high = FastHigh;
      end else begin
        gap = pulse_gap;
        if (pulse_random)
          gap = MinGap + {$random(seed)} % (2 * (pulse_gap - MinGap) + 1);
        high = PulseHigh;
        phase = ($time + gap + clk_half) % (2 * clk_half);
        if (phase < EdgeGuard)
          gap += EdgeGuard - phase;
        else if (phase > 2 * clk_half - EdgeGuard)
          gap += 2 * clk_half - phase + EdgeGuard;
      end
      #(gap - high) pulse = 1'b1;
      #high pulse = 1'b0;
    end
  end

  // Reference model

  // The model steps from one 64-cycle boundary to the next. range is sampled at each capture
  // edge, two edges ahead of a boundary, and before a first window also two edges earlier. A
  // change reaches the logic through two such samples and ends the sequence at the boundary after
  // the second one. In the low-light range the first window opens at the first boundary whose
  // capture differs from the one before, or after DarkSteps steps with ready and a count of 0.
  typedef enum {Idle, Waiting, Counting} sequence_state;

  int unsigned   pulses = 0;
  int unsigned   history [HistoryDepth];
  int            edges = 0;
  int            release_edge = -1;
  int            boundary = -1;
  int            start_edge = -1;
  int            end_edge = -1;
  int unsigned   windows = 0;
  int unsigned   settle_pulses;
  int unsigned   expect_pulses = 0;
  logic [15:0]   expect_count = '0;
  logic          expect_ovf = 1'b0;
  logic          expect_ready = 1'b0;
  event          window_done;
  bit            armed = 1'b0;
  bit            tolerant = 1'b0;
  bit            upset = 1'b0;
  sequence_state state = Idle;
  bit            range_first, range_second, range_used;
  int            waited_steps;
  int unsigned   last_capture;

  always @(negedge pulse) pulses++;

  function automatic int window_cycles(input logic [1:0] select);
    return 1 << (6 + 3 * select);
  endfunction

  function automatic void model_clear();
    expect_pulses = 0;
    expect_count = '0;
    expect_ovf = 1'b0;
    expect_ready = 1'b0;
  endfunction

  function automatic void open_window();
    state = Counting;
    start_edge = edges;
    end_edge = edges + window_cycles(wsel);
  endfunction

  always @(posedge pd) begin
    armed = 1'b1;
    release_edge = -1;
    boundary = -1;
    start_edge = -1;
    end_edge = -1;
    state = Idle;
    range_first = 1'b0;
    range_second = 1'b0;
    range_used = 1'b0;
    model_clear();
  end

  always @(negedge pd) begin
    release_edge = edges;
    boundary = edges + FirstStart;
  end

  always @(posedge clk) begin
    int unsigned captured;

    edges++;
    if (edges >= HistoryDepth)
      $fatal(1, "history overflow");
    history[edges] = pulses;

    if (boundary >= 0 && (edges == boundary - SyncLatency ||
                          state == Idle && edges == boundary - 2 * SyncLatency)) begin
      range_second = range_first;
      range_first = range;
    end

    if (edges == boundary) begin
      captured = history[edges - SyncLatency];
      if (state != Idle && range_second != range_used) begin
        state = Idle;
        range_used = range_second;
        model_clear();
      end else begin
        case (state)
          Idle: begin
            range_used = range_second;
            if (!expect_ready)
              settle_pulses = captured - history[release_edge];
            if (range_second) begin
              state = Waiting;
              waited_steps = 0;
            end else begin
              open_window();
            end
          end
          Waiting: begin
            waited_steps++;
            if (captured != last_capture) begin
              open_window();
            end else if (waited_steps == DarkSteps) begin
              open_window();
              expect_ready = 1'b1;
            end
          end
          Counting: begin
            if (edges == end_edge) begin
              expect_pulses = captured - history[start_edge - SyncLatency];
              expect_ovf = expect_pulses > 65535;
              expect_count = expect_ovf ? 16'hffff : expect_pulses[15:0];
              expect_ready = 1'b1;
              windows++;
              open_window();
              -> window_done;
            end
          end
        endcase
      end
      last_capture = captured;
      boundary += Step;
    end
  end

  // At high rates the count may be 1 off either way, because a pulse edge can fall inside the
  // sampling window of a synchroniser. A count that reaches 65535 may also read as overflow.
  function automatic bit outputs_match();
    if (ready !== expect_ready)
      return 1'b0;
    if (!tolerant || !expect_ready)
      return count === expect_count && ovf === expect_ovf;
    if (ovf === 1'b1)
      return count === 16'hffff && expect_pulses >= 65535;
    return ovf === 1'b0 && count + 1 >= expect_pulses && count <= expect_pulses + 1;
  endfunction

  // Outputs against the model on every falling clk edge, from the first pd pulse on
  always @(negedge clk) begin
    if (armed && !upset)
      check(outputs_match(), $sformatf("outputs %0d/%b/%b, model %0d/%b/%b", count, ovf, ready,
                                       expect_pulses, expect_ovf, expect_ready));
  end

  // Stimulus helpers

  task automatic set_rate(input int gap, input bit random = 1'b0);
    fast_min = 0;
    pulse_gap = gap;
    pulse_random = random;
    tolerant = 1'b0;
  endtask

  task automatic set_fast(input int shortest, input int longest);
    fast_max = longest;
    fast_min = shortest;
    pulse_gap = 0;
    tolerant = 1'b1;
  endtask

  // Returns once the last pulse under way has ended.
  task automatic stop_pulses();
    set_rate(0);
    wait (source_idle);
  endtask

  // One pulse of the front end's width whose falling edge comes after the given delay
  task automatic single_pulse(input int delay);
    #(delay - PulseHigh) pulse = 1'b1;
    #PulseHigh pulse = 1'b0;
  endtask

  // Returns on the first falling clk edge with ready high, or fails after the given number of
  // cycles, so that a case that misses moves on to the next.
  task automatic await_ready(input int limit);
    int first;

    first = edges;
    @(negedge clk);
    while (ready !== 1'b1 && edges - first < limit)
      @(negedge clk);
    check(ready === 1'b1, "ready did not rise in time");
  endtask

  // The published count against the pulse period times the window, to 1 LSB
  function automatic bit within_lsb(input int gap);
    longint window_time, error;

    window_time = longint'(window_cycles(wsel)) * 2 * clk_half;
    error = longint'(count) * gap - window_time;
    return ready === 1'b1 && ovf === 1'b0 && error <= gap && error >= -gap;
  endfunction

  // Changes range a third of the way into a window. That window must not be published, ready
  // must fall before it would have ended, and the first window afterwards must hold the pulses
  // of its own time. The pulses pause for a while first, as the first discharge after a change
  // to the low-light range does, and then come every gap.
  task automatic change_range(input bit value, input int pause, input int gap);
    int          window_close;
    logic [15:0] held;

    repeat (window_cycles(wsel) / 3) @(negedge clk);
    check(ready === 1'b1, "not ready before the range change");
    window_close = end_edge;
    held = count;
    #3000 range = value;
    fork
      begin
        if (pause > 0) begin
          set_rate(0);
          #pause;
        end
        set_rate(gap);
      end
    join_none
    while (ready === 1'b1 && edges < window_close) begin
      check(count === held, "a window published after the range change");
      @(negedge clk);
    end
    check(ready === 1'b0 && edges < window_close, "ready still high when the window would end");
    check(count === '0 && ovf === 1'b0, "count not cleared with ready");
    await_ready(4 * window_cycles(wsel) + pause / (2 * clk_half) + 8 * Step);
    check(within_lsb(gap), $sformatf("first window after the range change holds %0d", count));
  endtask

  // Returns on the falling edge after the last window end, when the outputs have settled.
  task automatic wait_windows(input int number);
    repeat (number) @(window_done);
    @(negedge clk);
  endtask

  // pd is moved 3 ns after a falling clk edge, well away from every rising edge. The outputs
  // are checked ClearTime into a long pd pulse and 1 ns after a short one.
  task automatic power_down(input int width);
    @(negedge clk);
    #3000 pd = 1'b1;
    if (width >= 2 * ClearTime) begin
      #ClearTime;
      check(count === '0 && ovf === 1'b0 && ready === 1'b0, "outputs not cleared while pd is high");
      #(width - ClearTime) pd = 1'b0;
    end else begin
      #width pd = 1'b0;
      #1000;
      check(count === '0 && ovf === 1'b0 && ready === 1'b0, "outputs not cleared by pd");
    end
  endtask

  // A case with failures is listed as a miss.
  // Icarus prints nothing for a conditional between a literal and $sformatf, so the note is set
  // apart.
  task automatic show(input string label);
    string note;

    note = "";
    if (case_failures != 0) begin
      note = $sformatf("  MISS, %0d failures", case_failures);
      missed_cases++;
    end
    $display("%-32s window %0d wsel %0d count %0d ovf %b%s", label, windows, wsel, count, ovf,
             note);
    case_failures = 0;
  endtask

  // Prescaler upset

  localparam logic [31:0] OffCycle = {4'b0010, 4'b0101, 4'b1011, 4'b0110,
                                      4'b1101, 4'b1010, 4'b0100, 4'b1001};

  // The RTL's register takes the state at once. The routed netlist's flops are forced at their
  // UDP outputs across one falling pulse edge, so every load sees the state for one step and the
  // flops take its successor. Either way the state is read back, so that a force that misses
  // shows as a failure.
  logic [3:0] prescaler_state;

  function automatic logic [3:0] successor(input logic [3:0] state);
    return {state[2:0], !state[3] && (state[1] || !state[2])};
  endfunction

  task force_prescaler(input logic [3:0] state);
    @(posedge pulse);
`ifdef GATE
    force dut.\johnson[0]$_DFF_PP0_ .buf_Q = state[0];
    force dut.\johnson[1]$_DFF_PP0_ .buf_Q = state[1];
    force dut.\johnson[2]$_DFF_PP0_ .buf_Q = state[2];
    force dut.\johnson[3]$_DFF_PP0_ .buf_Q = state[3];
    @(negedge pulse);
    #500;
    release dut.\johnson[0]$_DFF_PP0_ .buf_Q;
    release dut.\johnson[1]$_DFF_PP0_ .buf_Q;
    release dut.\johnson[2]$_DFF_PP0_ .buf_Q;
    release dut.\johnson[3]$_DFF_PP0_ .buf_Q;
    #10;
    prescaler_state = {dut.\johnson[3] , dut.\johnson[2] , dut.\johnson[1] , dut.\johnson[0] };
    check(prescaler_state === successor(state),
          $sformatf("prescaler holds %b after %b", prescaler_state, state));
`else
    #200;
    force dut.johnson = state;
    #100;
    release dut.johnson;
    prescaler_state = dut.johnson;
    check(prescaler_state === state, $sformatf("prescaler holds %b, not the forced %b",
                                               prescaler_state, state));
`endif
  endtask

  // Sequence

  bit          saturated;
  int          dark_edge;

  initial begin
    // No pulses at all
    #25_000;
    power_down(100_000);
    wait_windows(2);
    check(count === 16'd0 && ready === 1'b1, "idle window not zero");
    show("idle");

    // Fixed rates at the shortest window
    set_rate(1_100_000);
    wait_windows(2);
    show("1.1 us period");
    set_rate(333_000);
    wait_windows(2);
    show("333 ns period");
    set_rate(50_000);
    wait_windows(2);
    show("50 ns period");
    set_rate(13_700);
    wait_windows(2);
    show("13.7 ns period");
    set_rate(10_000);
    wait_windows(2);
    show("10 ns period");
    check(count === 16'd128, "full rate count off at wsel 0");

    // Longer windows, random phase
    wsel = 2'd1;
    set_rate(25_000);
    wait_windows(3);
    show("25 ns period");
    set_rate(30_000, 1'b1);
    wsel = 2'd2;
    wait_windows(3);
    show("random, mean 30 ns");

    // wsel is taken at the start of a window only
    @(negedge clk);
    wsel = 2'd0;
    wait_windows(2);
    show("back to wsel 0");

    // pd in the middle of a window, then pulses through the settle time
    set_rate(10_000);
    wsel = 2'd1;
    wait_windows(1);
    repeat (200) @(negedge clk);
    set_rate(0);
    power_down(200_000);
    #50_000;
    set_rate(10_000);
    wait_windows(1);
    check(settle_pulses > 0, "no pulses during the settle time");
    check(ready === 1'b1 && count + settle_pulses == history[start_edge - SyncLatency] - history[release_edge],
          "first window holds settle pulses");
    show("first after pd");

    // A pd pulse shorter than a clk cycle
    set_rate(17_000, 1'b1);
    wsel = 2'd0;
    wait_windows(1);
    repeat (10) @(negedge clk);
    power_down(5_000);
    wait_windows(2);
    show("after 5 ns pd");

    // Saturation in the longest window, then a random train below full scale
    wsel = 2'd3;
    set_rate(0);
    power_down(40_000);
    #20_000;
    set_rate(10_000);
    wait_windows(1);
    saturated = count === 16'hffff && ovf === 1'b1;
    check(saturated, "no saturation at wsel 3");
    show("full rate, wsel 3");
    set_rate(16_000, 1'b1);
    wait_windows(1);
    check(ovf === 1'b0 && count > 16'd30000, "random train at wsel 3 out of range");
    show("random, mean 16 ns, wsel 3");
    wsel = 2'd0;
    wait_windows(2);
    show("end of slow cases");

    // Front-end rates from 100 uA (2.36 ns) to 1 mA (1.82 ns) at a 50 MHz clk, with pd
    // pulsed while the pulses run on
    set_fast(1_820, 2_360);
    power_down(100_000);
    wait_windows(3);
    show("1.82 to 2.36 ns, 50 MHz");
    set_fast(1_820, 1_820);
    wsel = 2'd1;
    wait_windows(3);
    check(ovf === 1'b0 && count > 16'd5000, "1.82 ns count out of range at wsel 1");
    show("1.82 ns, 50 MHz, wsel 1");
    set_fast(1_820, 2_360);
    power_down(5_000);
    wait_windows(2);
    show("after 5 ns pd, fast");
    wsel = 2'd2;
    power_down(300_000);
    wait_windows(2);
    show("1.82 to 2.36 ns, wsel 2");

    // The same at a 1 MHz clk, where a window holds 35000 pulses at wsel 0 and saturates at
    // wsel 1
    clk_half = 500_000;
    wsel = 2'd0;
    power_down(2_000_000);
    wait_windows(2);
    show("1.82 to 2.36 ns, 1 MHz");
    set_fast(1_820, 1_820);
    power_down(5_000);
    wait_windows(2);
    show("1.82 ns, 1 MHz, after pd");
    wsel = 2'd1;
    wait_windows(2);
    check(count === 16'hffff && ovf === 1'b1, "no saturation at 1 MHz, wsel 1");
    show("1.82 ns, 1 MHz, wsel 1");

    // Range changes in the middle of a window, each way
    stop_pulses();
    clk_half = 10_000;
    wsel = 2'd1;
    set_rate(50_000);
    power_down(100_000);
    wait_windows(2);
    change_range(1'b1, 4_000_000, 120_000);
    show("range 0 to 1 in a window");
    wsel = 2'd2;
    wait_windows(2);
    change_range(1'b0, 0, 70_000);
    show("range 1 to 0 in a window");

    // Back to range 0 while the low-light range waits for its first pulse
    stop_pulses();
    wsel = 2'd0;
    range = 1'b1;
    power_down(100_000);
    repeat (100 * Step) @(negedge clk);
    #3000 range = 1'b0;
    await_ready(8 * Step);
    check(count === '0 && edges - release_edge < 104 * Step, "range 0 not resumed after waiting");
    show("range 1 to 0 while waiting");

    // 20 nA at wsel 0 in the low-light range: the first pulse 2.44 us after pd falls, then one
    // every 290 ns, about 4.4 a window. The first window must open at the first pulse.
    stop_pulses();
    range = 1'b1;
    power_down(100_000);
    single_pulse(2_440_000);
    set_rate(290_000);
    await_ready(8 * Step);
    check(within_lsb(290_000), $sformatf("first window at 20 nA holds %0d", count));
    show("20 nA, range 1, first window");
    for (int i = 0; i < 4; i++) begin
      wait_windows(1);
      check(within_lsb(290_000), $sformatf("window at 20 nA holds %0d", count));
    end
    show("20 nA, range 1, next windows");

    // The dark in the low-light range: ready rises with a count of 0 at the dark time and not
    // before, and the windows run on
    stop_pulses();
    power_down(100_000);
    #1;
    dark_edge = release_edge + FirstStart + DarkSteps * Step;
    await_ready(dark_edge - edges + 2 * Step);
    check(edges == dark_edge, $sformatf("ready rose at edge %0d, the dark time is %0d",
                                        edges - release_edge, dark_edge - release_edge));
    check(count === '0 && ovf === 1'b0, "count not 0 in the dark");
    show("dark, range 1");
    set_rate(290_000);
    wait_windows(3);
    check(within_lsb(290_000), $sformatf("window after the dark holds %0d", count));
    show("pulses after the dark");

    // A first pulse just before the dark time, caught by the last capture, must open the first
    // window instead
    stop_pulses();
    power_down(100_000);
    #1;
    dark_edge = release_edge + FirstStart + DarkSteps * Step;
    wait (edges == dark_edge - 2 * SyncLatency);
    @(negedge clk);
    single_pulse(5_000);
    set_rate(290_000);
    while (edges < dark_edge + 1)
      @(negedge clk);
    check(ready === 1'b0, "the dark declared after a late first pulse");
    await_ready(2 * Step);
    check(edges == dark_edge + Step, "first window after a late pulse not one step after the dark");
    check(within_lsb(290_000), $sformatf("first window after a late pulse holds %0d", count));
    show("late first pulse, range 1");
    stop_pulses();
    range = 1'b0;

    // Each of the prescaler's eight states off its cycle, put there from the testbench early in
    // a window. That window's count is not checked, and the next one must be exact. The period
    // puts a number of pulses that is no multiple of 8 into each window. Icarus cannot force the
    // routed netlist's nets once SDF interconnect delays are annotated, so with SDF these cases
    // are left to the zero-delay run of the same netlist.
`ifndef SDF_FILE
    set_rate(13_700);
    wsel = 2'd0;
    clk_half = 10_000;
    power_down(100_000);
    wait_windows(2);
    for (int i = 0; i < 8; i++) begin
      repeat (4) @(negedge clk);
      upset = 1'b1;
      force_prescaler(OffCycle[31 - 4 * i -: 4]);
      repeat (2) @(window_done);
      upset = 1'b0;
      wait_windows(1);
      show($sformatf("prescaler upset to %b", OffCycle[31 - 4 * i -: 4]));
    end
`endif

    $display("missed_cases = %0d", missed_cases);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // Watchdog in simulated time
  initial begin
    #40_000_000_000;
    check(1'b0, "watchdog");
    show("watchdog");
    $display("missed_cases = %0d", missed_cases);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
