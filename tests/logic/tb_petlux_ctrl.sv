// Self-checking testbench of petlux_ctrl against a timeline model of the window counter

`timescale 1ps / 1ps

module tb_petlux_ctrl;

  localparam int ClkHalf = 10_000;
  localparam int PulseHigh = 2_000;
  localparam int MinGap = 10_000;
  localparam int HistoryDepth = 1 << 18;

  // Sample points counted in clk rising edges after pd falls: two for the reset synchroniser
  // and 16 settle cycles, then the first window starts. A sample taken at edge k holds the pulses
  // seen by edge k-2 because of the two-flop Gray synchroniser.
  localparam int FirstStart = 18;
  localparam int SyncLatency = 2;

  logic        clk = 1'b0;
  logic        pd = 1'b0;
  logic        pulse = 1'b0;
  logic [1:0]  wsel = 2'd0;
  logic [15:0] count;
  logic        ovf;
  logic        ready;

  petlux_ctrl dut (.clk, .pd, .pulse, .wsel, .count, .ovf, .ready);

  int unsigned failures = 0;
  int unsigned checks = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= 20)
        $display("FAIL at %0t ps: %s", $time, what);
    end
  endtask

  // Clock

  always #ClkHalf clk = ~clk;

  // Pulse source

  // Rising edges never coincide with a clk edge, so the model's pulse tally at an edge is
  // exactly what the DUT captured there and the comparison needs no tolerance.
  int  pulse_gap = 0;
  bit  pulse_random = 1'b0;
  int  seed = 20240611;

  initial begin
    int gap;
    longint rise;

    forever begin
      wait (pulse_gap != 0);
      gap = pulse_gap;
      if (pulse_random)
        gap = MinGap + {$random(seed)} % (2 * (pulse_gap - MinGap) + 1);
      rise = $time + gap - PulseHigh;
      if (rise % ClkHalf == 0)
        gap += 1;
      #(gap - PulseHigh) pulse = 1'b1;
      #PulseHigh pulse = 1'b0;
    end
  end

  // Reference model

  int unsigned pulses = 0;
  int unsigned history [HistoryDepth];
  int          edges = 0;
  int          release_edge = -1;
  int          start_edge = -1;
  int          end_edge = -1;
  int unsigned windows = 0;
  int unsigned settle_pulses;
  logic [15:0] expect_count = '0;
  logic        expect_ovf = 1'b0;
  logic        expect_ready = 1'b0;
  event        window_done;
  bit          armed = 1'b0;

  always @(posedge pulse) pulses++;

  function automatic int window_cycles(input logic [1:0] select);
    return 1 << (6 + 3 * select);
  endfunction

  always @(posedge pd) begin
    armed = 1'b1;
    release_edge = -1;
    start_edge = -1;
    end_edge = -1;
    expect_count = '0;
    expect_ovf = 1'b0;
    expect_ready = 1'b0;
  end

  always @(negedge pd) begin
    release_edge = edges;
    start_edge = edges + FirstStart;
  end

  always @(posedge clk) begin
    int unsigned difference;

    edges++;
    if (edges >= HistoryDepth)
      $fatal(1, "history overflow");
    history[edges] = pulses;

    if (edges == end_edge) begin
      difference = (history[edges - SyncLatency] - history[start_edge - SyncLatency]) & 24'hffffff;
      expect_ovf = difference > 65535;
      expect_count = expect_ovf ? 16'hffff : difference[15:0];
      expect_ready = 1'b1;
      start_edge = edges;
      windows++;
      -> window_done;
    end

    if (edges == start_edge) begin
      if (!expect_ready)
        settle_pulses = history[edges - SyncLatency] - history[release_edge];
      end_edge = edges + window_cycles(wsel);
    end
  end

  // Outputs against the model on every falling clk edge, from the first pd pulse on
  always @(negedge clk) begin
    if (armed) begin
      if (count === expect_count && ovf === expect_ovf && ready === expect_ready)
        check(1'b1, "");
      else
        check(1'b0, $sformatf("outputs %0d/%b/%b, model %0d/%b/%b", count, ovf, ready, expect_count, expect_ovf, expect_ready));
    end
  end

  // Stimulus helpers

  task automatic set_rate(input int gap, input bit random = 1'b0);
    pulse_gap = gap;
    pulse_random = random;
  endtask

  // Returns on the falling edge after the last window end, when the outputs have settled.
  task automatic wait_windows(input int number);
    repeat (number) @(window_done);
    @(negedge clk);
  endtask

  // pd is moved 3 ns after a falling clk edge, well away from every rising edge.
  task automatic power_down(input int width);
    int first;

    first = width > 1000 ? 500 : width / 2;
    @(negedge clk);
    #3000 pd = 1'b1;
    #first;
    check(count === '0 && ovf === 1'b0 && ready === 1'b0, "outputs not cleared while pd is high");
    #(width - first) pd = 1'b0;
  endtask

  task automatic show(input string label);
    $display("%-28s window %0d wsel %0d count %0d ovf %b", label, windows, wsel, count, ovf);
  endtask

  // Sequence

  bit          saturated;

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
    show("end");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // Watchdog in simulated time
  initial begin
    #3_000_000_000;
    check(1'b0, "watchdog");
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
