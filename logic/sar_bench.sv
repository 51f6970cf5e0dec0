// Trim search testbench
`timescale 1ns / 1ps

module sar_bench;

  localparam realtime PERIOD = 20000.0;
  localparam real TARGET_V = 1.20;
  localparam int MID_CODE = 32;
  localparam int SAFE_CODE = 12;
  localparam int SEARCH_CLOCKS = 18;

  // rail and comparator model
  localparam real SETTLE_NS = 6000.0;
  localparam real COMPARATOR_OFFSET_V = 2.0e-3;
  localparam real RANDOM_BAND_V = 1.0e-3;
  localparam realtime DECIDE_NS = 200.0;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       start;
  logic       load;
  logic [5:0] stored;
  logic       cmp;
  wire  [4:0] trim;
  wire        th;
  wire        cmp_clk;
  wire        done;

  trim_sar dut (
      .clk(clk),
      .rst_n(rst_n),
      .start(start),
      .load(load),
      .stored(stored),
      .cmp(cmp),
      .trim(trim),
      .th(th),
      .cmp_clk(cmp_clk),
      .done(done)
  );

  int failures = 0;
  int seed = 20240;
  bit clock_running = 1'b1;
  bit check_known = 1'b0;

  real step_v = 5.0e-3;
  real offset_v = 0.0;

  real rail_start_v = 0.0;
  real rail_final_v = 0.0;
  bit rail_known = 1'b0;
  realtime moved_at = 0.0;

  int fires = 0;

  // bench clock
  always begin
    #(PERIOD / 2);
    if (clock_running) clk = ~clk;
  end

  // Icarus 13 gives $isunknown of a concatenation of wires as 1, so reduce by XOR instead
  function automatic bit unknown(logic [7:0] value);
    return (^value) === 1'bx;
  endfunction

  function automatic int code_of(logic [4:0] trim_bits, logic trim_half);
    return {trim_bits, trim_half};
  endfunction

  function automatic real rail_settled(int code);
    return TARGET_V + offset_v + step_v * (code - MID_CODE);
  endfunction

  function automatic real rail_now();
    return rail_final_v + (rail_start_v - rail_final_v) * $exp(-($realtime - moved_at) / SETTLE_NS);
  endfunction

  // follow each move of the code
  task automatic retarget_rail();
    rail_start_v = rail_now();
    moved_at = $realtime;
    rail_known = !unknown({trim, th});
    if (rail_known) rail_final_v = rail_settled(code_of(trim, th));
  endtask

  always @(trim or th) retarget_rail();

  // decide at each fire, hold between fires
  always @(posedge cmp_clk) begin : comparator
    real difference;
    logic decision;
    fires = fires + 1;
    difference = rail_now() - TARGET_V - COMPARATOR_OFFSET_V;
    if (!rail_known) decision = 1'bx;
    else if (difference > RANDOM_BAND_V / 2) decision = 1'b1;
    else if (difference < -RANDOM_BAND_V / 2) decision = 1'b0;
    else decision = $random(seed) & 1;
    cmp <= #(DECIDE_NS) decision;
  end

  // check settling time before each fire
  always @(posedge cmp_clk) begin
    if (rail_known && $realtime - moved_at < 2.5 * PERIOD - 1.0)
      report_failure($sformatf("comparator fired %0.1f us after the code moved", ($realtime - moved_at) / 1000.0));
  end

  // check outputs known at mid-clock
  always @(negedge clk) begin
    if (check_known && unknown({trim, th, cmp_clk, done}))
      report_failure($sformatf("unknown output: trim %b th %b cmp_clk %b done %b", trim, th, cmp_clk, done));
  end

  task automatic report_failure(string message);
    failures = failures + 1;
    if (failures <= 40) $display("FAIL at %0.1f us: %s", $realtime / 1000.0, message);
  endtask

  task automatic set_rail(real step, real offset);
    step_v = step;
    offset_v = offset;
    retarget_rail();
  endtask

  // step to a quarter clock past the edge
  task automatic after_edge(int clocks = 1);
    repeat (clocks) @(posedge clk);
    #(PERIOD / 4);
  endtask

  // Allow the code below only where a threshold lies in the random band. The band is widened by
  // 0.1 mV, because the rail is still up to 45 uV short of its settled value when the comparator
  // fires after a move of 32 codes.
  task automatic expected_codes(output int lowest, output int highest);
    real threshold;
    real half_band;
    threshold = TARGET_V + COMPARATOR_OFFSET_V;
    half_band = RANDOM_BAND_V / 2 + 0.1e-3;
    lowest = 0;
    highest = 0;
    for (int code = 1; code < 64; code++) begin
      if (rail_settled(code) < threshold - half_band) lowest = code;
      if (rail_settled(code) <= threshold + half_band) highest = code;
    end
  endtask

  task automatic check_code(int expected, string label);
    if (unknown({trim, th}) || code_of(trim, th) != expected)
      report_failure($sformatf("%s: code %0d on the pins, %0d expected", label, code_of(trim, th), expected));
  endtask

  task automatic check_idle(int code, logic done_level, string label);
    check_code(code, label);
    if (done !== done_level) report_failure($sformatf("%s: done is %b", label, done));
    if (cmp_clk !== 1'b0) report_failure($sformatf("%s: cmp_clk is %b", label, cmp_clk));
  endtask

  // start, wait for done, count clocks and fires
  task automatic search(output int code, input string label);
    int clocks;
    int fires_before;
    after_edge();
    start = 1'b1;
    after_edge();
    start = 1'b0;
    check_code(MID_CODE, {label, ", first trial"});
    if (done !== 1'b0) report_failure({label, ": done not cleared by start"});
    fires_before = fires;
    clocks = 0;
    while (done !== 1'b1 && clocks < SEARCH_CLOCKS + 10) begin
      after_edge();
      clocks++;
    end
    code = code_of(trim, th);
    if (done !== 1'b1) report_failure({label, ": the search never ended"});
    else if (clocks != SEARCH_CLOCKS)
      report_failure($sformatf("%s: done after %0d clocks", label, clocks));
    if (fires - fires_before != 6)
      report_failure($sformatf("%s: comparator fired %0d times", label, fires - fires_before));
  endtask

  task automatic search_and_check(string label);
    int found;
    int lowest;
    int highest;
    expected_codes(lowest, highest);
    search(found, label);
    if (found < lowest || found > highest)
      report_failure($sformatf("%s: found code %0d, model gives %0d to %0d", label, found, lowest, highest));
  endtask

  // Drop the rail, so that every input goes unknown and the flops lose their state. The reset then
  // leaves the unknown state for low as the rail returns, which the flops see as a falling edge.
  task automatic power_loss();
    check_known = 1'b0;
    clock_running = 1'b0;
    {rst_n, start, load, stored, cmp} = 'x;
    force dut.trim = 'x;
    force dut.th = 'x;
    force dut.trial = 'x;
    force dut.clock_in_bit = 'x;
    force dut.done = 'x;
    force dut.cmp_clk = 'x;
    #1;
    release dut.trim;
    release dut.th;
    release dut.trial;
    release dut.clock_in_bit;
    release dut.done;
    release dut.cmp_clk;
    #(5 * PERIOD);
    rst_n = 1'b0;
    #(PERIOD / 3);
    clock_running = 1'b1;
  endtask

  initial begin : bench
    int found;
    int lowest;
    int highest;
    int searches;
    int failures_before;
    int kept;
    int below;
    int cycles;
    real steps_v[3];
    steps_v = '{4.4e-3, 5.0e-3, 5.6e-3};

    // power up under reset
    {rst_n, start, load, stored, cmp} = 'x;
    #(PERIOD / 3);
    rst_n = 1'b0;
    {start, load, stored} = '0;
    after_edge(2);
    check_idle(SAFE_CODE, 1'b0, "power-up reset");
    rst_n = 1'b1;
    check_known = 1'b1;
    after_edge(3);
    check_idle(SAFE_CODE, 1'b0, "after reset");

    // sweep the target past both ends
    searches = 0;
    foreach (steps_v[corner]) begin
      int in_band;
      failures_before = failures;
      in_band = 0;
      // Step the offset by a sixth of a code, finer than the random band, so that every threshold
      // is met inside the band at least once.
      for (int sixth = -6 * 38; sixth <= 6 * 38; sixth++) begin
        set_rail(steps_v[corner], sixth * steps_v[corner] / 6.0);
        expected_codes(lowest, highest);
        if (lowest != highest) in_band++;
        search_and_check($sformatf("step %0.1f mV, offset %0.2f mV", step_v * 1e3, offset_v * 1e3));
        searches++;
      end
      $display("target sweep at %0.1f mV a code: %0d searches, %0d with a threshold in the random band, %0d failures",
               steps_v[corner] * 1e3, 12 * 38 + 1, in_band, failures - failures_before);
    end

    // put the target on thresholds
    failures_before = failures;
    kept = 0;
    below = 0;
    foreach (steps_v[corner]) begin
      for (int code = 9; code < 64; code++) begin
        if (code % 9 != 0 && code != MID_CODE && code != 63) continue;
        set_rail(steps_v[corner], 0.0);
        set_rail(steps_v[corner], TARGET_V + COMPARATOR_OFFSET_V - rail_settled(code));
        repeat (4) begin
          search(found, $sformatf("threshold at code %0d", code));
          if (found != code && found != code - 1)
            report_failure($sformatf("threshold at code %0d, step %0.1f mV: found %0d", code, step_v * 1e3, found));
          else if (found == code) kept++;
          else below++;
          searches++;
        end
      end
    end
    $display("targets on a threshold: %0d searches kept the code, %0d took the one below, %0d failures", kept, below,
             failures - failures_before);

    // reset at each clock of a search
    failures_before = failures;
    set_rail(5.0e-3, -27.3e-3);
    for (int clock = 1; clock < SEARCH_CLOCKS; clock++) begin
      int fires_before;
      after_edge();
      start = 1'b1;
      after_edge();
      start = 1'b0;
      repeat (clock - 1) @(posedge clk);
      #((1 + ($random(seed) & 1021)) * PERIOD / 1024.0);
      rst_n = 1'b0;
      #1;
      check_idle(SAFE_CODE, 1'b0, $sformatf("reset at clock %0d of a search", clock));
      start = 1'b1;
      after_edge(2);
      check_idle(SAFE_CODE, 1'b0, "start under reset");
      start = 1'b0;
      #(PERIOD / 7);
      rst_n = 1'b1;
      fires_before = fires;
      after_edge(SEARCH_CLOCKS + 2);
      check_idle(SAFE_CODE, 1'b0, "hold after reset");
      if (fires != fires_before) report_failure("hold after reset: comparator fired");
    end
    search_and_check("search after reset");
    $display("reset during a search: %0d resets, %0d failures", SEARCH_CLOCKS - 1, failures - failures_before);

    // hold start high
    failures_before = failures;
    set_rail(4.4e-3, 51.1e-3);
    after_edge();
    begin : held_start
      int fires_before;
      int clocks;
      fires_before = fires;
      start = 1'b1;
      repeat (25) begin
        after_edge();
        check_code(MID_CODE, "start held high");
        if (done !== 1'b0) report_failure("start held high: done set");
      end
      if (fires != fires_before) report_failure("start held high: comparator fired");
      fires_before = fires;
      start = 1'b0;
      clocks = 0;
      while (done !== 1'b1 && clocks < SEARCH_CLOCKS + 10) begin
        after_edge();
        clocks++;
      end
      expected_codes(lowest, highest);
      found = code_of(trim, th);
      if (clocks != SEARCH_CLOCKS)
        report_failure($sformatf("start held high: done %0d clocks after the last start clock", clocks));
      if (fires - fires_before != 6) report_failure("start held high: comparator fires after release");
      if (found < lowest || found > highest)
        report_failure($sformatf("start held high: found code %0d, model gives %0d to %0d", found, lowest, highest));
    end
    $display("start held high for 25 clocks: %0d failures", failures - failures_before);

    // check priority of the controls
    failures_before = failures;
    after_edge();
    stored = 6'd45;
    {load, start} = 2'b11;
    after_edge();
    {load, start} = 2'b00;
    after_edge(SEARCH_CLOCKS + 2);
    check_idle(45, 1'b0, "load and start together");
    set_rail(5.6e-3, 12.0e-3);
    after_edge();
    start = 1'b1;
    after_edge();
    start = 1'b0;
    after_edge(7);
    stored = 6'd9;
    load = 1'b1;
    after_edge();
    load = 1'b0;
    begin : load_in_search
      int fires_before;
      fires_before = fires;
      after_edge(SEARCH_CLOCKS + 2);
      check_idle(9, 1'b0, "load during a search");
      if (fires != fires_before) report_failure("load during a search: comparator still fires");
    end
    load = 1'b1;
    stored = 6'd50;
    #(PERIOD / 3);
    rst_n = 1'b0;
    after_edge(3);
    check_idle(SAFE_CODE, 1'b0, "reset with load high");
    load = 1'b0;
    rst_n = 1'b1;
    search(found, "search before hold");
    begin : hold
      int fires_before;
      fires_before = fires;
      repeat (40) begin
        cmp = $random(seed);
        stored = $random(seed);
        after_edge();
      end
      check_idle(found, 1'b1, "hold after a search");
      if (fires != fires_before) report_failure("hold after a search: comparator fired");
    end
    $display("priority of reset, load, start and hold: %0d failures", failures - failures_before);

    // search, lose power, reload
    failures_before = failures;
    cycles = 0;
    foreach (steps_v[corner]) begin
      for (int point = 0; point < 6; point++) begin
        real rail_before;
        set_rail(steps_v[corner], (point * 23 % 64 - 31.6) * steps_v[corner]);
        search_and_check("search before power loss");
        found = code_of(trim, th);
        after_edge(3);
        rail_before = rail_now();
        power_loss();
        #1;
        check_idle(SAFE_CODE, 1'b0, "reset as the rail returns");
        after_edge(2);
        check_idle(SAFE_CODE, 1'b0, "reset with the inputs unknown");
        {start, load, cmp} = '0;
        stored = found;
        after_edge();
        check_idle(SAFE_CODE, 1'b0, "reset with the inputs defined");
        rst_n = 1'b1;
        check_known = 1'b1;
        after_edge();
        load = 1'b1;
        after_edge();
        load = 1'b0;
        check_idle(found, 1'b0, "reload of the stored code");
        after_edge(SEARCH_CLOCKS + 2);
        check_idle(found, 1'b0, "hold after reload");
        if (rail_now() - rail_before > 1e-6 || rail_before - rail_now() > 1e-6)
          report_failure($sformatf("rail %0.4f V after reload, %0.4f V after the search", rail_now(), rail_before));
        searches++;
        cycles++;
      end
    end
    $display("search, power loss and reload: %0d cycles, %0d failures", cycles, failures - failures_before);

    $display("searches = %0d", searches);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
