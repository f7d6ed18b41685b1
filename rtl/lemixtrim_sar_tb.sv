`timescale 1ns / 1ps

module lemixtrim_sar_tb;

  localparam real PERIOD = 20.0;
  localparam real TOLERANCE = 0.001;
  localparam int MIDSCALE = 32;

  // loop model, in mV
  localparam real LSB_MV = 0.92;
  localparam int NOISE_UV = 150;
  localparam int LAG_MIN_PERMILLE = 10;
  localparam int LAG_MAX_PERMILLE = 30;
  localparam int OFFSET_MAX_UV = 13000;
  localparam int VOC_MAX_UV = 15000;
  localparam int PINNED_MIN_UV = 45000;
  localparam int PINNED_MAX_UV = 60000;

  localparam int RANDOM_CASES = 400;
  localparam int PINNED_CASES = 12;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic       auto = 1'b0;
  logic [5:0] trim_pins = 6'd0;
  logic       comp = 1'b0;
  wire  [5:0] code;
  wire        swap;
  wire        cen;
  wire        strobe;
  wire        done;

  lemixtrim_sar dut (
      .clk(clk),
      .rst_n(rst_n),
      .start(start),
      .auto(auto),
      .trim_pins(trim_pins),
      .comp(comp),
      .code(code),
      .swap(swap),
      .cen(cen),
      .strobe(strobe),
      .done(done)
  );

  bit clock_on = 1'b1;
  always #(PERIOD / 2.0) if (clock_on) clk = ~clk;

  integer case_seed = 1;
  integer noise_seed = 2;

  real offset_mv;
  real voc_mv;
  real lag;
  real dnl_mv[0:63];
  real bound_lsb;

  int    cases = 0;
  int    failures = 0;
  real   worst_residual = 0.0;
  string case_name = "setup";

  // dac nonlinearity from a fixed error on each binary weight, in LSB, which puts the
  // largest step error (0.27 LSB) at the 31 to 32 carry
  function automatic real weight_error(input int index);
    case (index)
      0: return 0.02;
      1: return -0.03;
      2: return 0.04;
      3: return -0.05;
      4: return -0.10;
      default: return 0.15;
    endcase
  endfunction

  function automatic real output_mv(input int value);
    return offset_mv - LSB_MV * (value - 31.5) + dnl_mv[value];
  endfunction

  // fractional code at which the output crosses zero; -1 or 64 off the dac's range
  function automatic real null_code();
    if (output_mv(0) <= 0.0) return -1.0;
    if (output_mv(63) > 0.0) return 64.0;
    for (int value = 0; value < 63; value++)
      if (output_mv(value + 1) <= 0.0)
        return value + output_mv(value) / (output_mv(value) - output_mv(value + 1));
    return 64.0;
  endfunction

  function automatic bit near(input real time_ns, input real expected_ns);
    return time_ns > expected_ns - TOLERANCE && time_ns < expected_ns + TOLERANCE;
  endfunction

  task automatic fail(input string message);
    failures++;
    $display("FAIL %s: %s", case_name, message);
  endtask

  // event log of one calibration
  bit  logging = 1'b0;
  int  edges;
  int  edges_at_done;
  int  code_events;
  real code_time[0:127];
  int  swap_events;
  real swap_time[0:15];
  bit  swap_value[0:15];
  int  cen_events;
  real cen_time[0:15];
  bit  cen_value[0:15];
  int  done_events;
  real done_time[0:15];
  bit  done_value[0:15];
  int  rises;
  real rise_time[0:31];
  int  rise_code[0:31];
  bit  rise_swap[0:31];
  bit  rise_comp[0:31];
  int  falls;
  real fall_time[0:31];
  real start_time;

  task automatic clear_log();
    edges = 0;
    edges_at_done = 0;
    code_events = 0;
    swap_events = 0;
    cen_events = 0;
    done_events = 0;
    rises = 0;
    falls = 0;
  endtask

  always @(posedge clk) if (logging) edges++;

  always @(swap)
    if (logging && swap_events < 16) begin
      swap_time[swap_events] = $realtime;
      swap_value[swap_events] = swap;
      swap_events++;
    end

  always @(cen)
    if (logging && cen_events < 16) begin
      cen_time[cen_events] = $realtime;
      cen_value[cen_events] = cen;
      cen_events++;
    end

  always @(done)
    if (logging && done_events < 16) begin
      done_time[done_events] = $realtime;
      done_value[done_events] = done;
      done_events++;
      if (done) edges_at_done = edges;
    end

  always @(negedge strobe)
    if (logging && falls < 32) begin
      fall_time[falls] = $realtime;
      falls++;
    end

  // settling lag: the output still carries a part of the code before the last change
  int  code_now = MIDSCALE;
  int  code_before = MIDSCALE;
  real code_changed = 0.0;

  always @(code) begin
    code_before = code_now;
    code_now = code;
    code_changed = $realtime;
    if (logging && code_events < 128) begin
      code_time[code_events] = $realtime;
      code_events++;
    end
  end

  // comparator with its sr latch: decides on the strobe's rising edge and holds
  always @(posedge strobe) begin : comparator
    real elapsed;
    real weight;
    real seen;
    real noise;

    elapsed = $realtime - code_changed;
    if (elapsed < 3.0 * PERIOD) weight = lag;
    else if (elapsed < 6.0 * PERIOD) weight = lag * lag;
    else weight = 0.0;
    seen = output_mv(code_now) + weight * (output_mv(code_before) - output_mv(code_now));
    noise = $dist_normal(noise_seed, 0, NOISE_UV) / 1000.0;
    comp = (swap ? -seen : seen) + voc_mv + noise > 0.0;

    if (logging && rises < 32) begin
      rise_time[rises] = $realtime;
      rise_code[rises] = code;
      rise_swap[rises] = swap;
      rise_comp[rises] = comp;
      rises++;
    end
  end

  // checks of one logged calibration
  function automatic bit on_edge(input real time_ns, input int first, input int last);
    for (int index = first; index <= last; index += 3)
      if (near(time_ns, start_time + index * PERIOD)) return 1'b1;
    return 1'b0;
  endfunction

  task automatic check_sequence(output int expected_final);
    int  trial;
    int  result_a;
    int  position;
    int  bit_index;
    bit  keep;
    real trial_time;
    real last_change;

    // clock count and levels
    if (edges_at_done != 43)
      fail($sformatf("done rose on clock %0d counted from the start, not 43", edges_at_done));
    if (done !== 1'b1) fail("done low after the calibration");
    if (cen !== 1'b0) fail("cen high after the calibration");
    if (swap !== 1'b0) fail("swap high after the calibration");

    // done rises at E42 only, after a fall at E0 if it was high
    for (int index = 0; index < done_events; index++)
      if (done_value[index] ? !near(done_time[index], start_time + 42 * PERIOD)
                            : !near(done_time[index], start_time))
        fail($sformatf("done went %0d at %.3f ns after E0", done_value[index],
                       done_time[index] - start_time));

    // cen high from E0 to E42
    if (cen_events != 2 || cen_value[0] !== 1'b1 || !near(cen_time[0], start_time)
        || cen_value[1] !== 1'b0 || !near(cen_time[1], start_time + 42 * PERIOD))
      fail($sformatf("cen changed %0d times, not once at E0 and once at E42", cen_events));

    // swap high from E21 to E42
    if (swap_events != 2 || swap_value[0] !== 1'b1 || !near(swap_time[0], start_time + 21 * PERIOD)
        || swap_value[1] !== 1'b0 || !near(swap_time[1], start_time + 42 * PERIOD))
      fail($sformatf("swap changed %0d times, not once at E21 and once at E42", swap_events));

    // code changes only on the trial and decision edges E0, E3 .. E42
    for (int index = 0; index < code_events; index++)
      if (!on_edge(code_time[index], 0, 42))
        fail($sformatf("code changed %.3f ns after E0, off a decision edge",
                       code_time[index] - start_time));

    // twelve strobes, each 2.5 clocks after its trial code and cut at the decision edge
    if (rises != 12 || falls != 12)
      fail($sformatf("%0d strobe rises and %0d falls, not 12", rises, falls));

    trial = MIDSCALE;
    result_a = 0;
    for (int index = 0; index < rises && index < 12; index++) begin
      position = index < 6 ? index + 1 : index + 2;
      bit_index = index < 6 ? 5 - index : 11 - index;
      trial_time = start_time + 3 * position * PERIOD;

      if (!near(rise_time[index], trial_time + 2.5 * PERIOD))
        fail($sformatf("strobe %0d rose %.3f ns after E0, not at E%0d.5", index,
                       rise_time[index] - start_time, 3 * position + 2));
      if (index < falls && !near(fall_time[index], trial_time + 3.0 * PERIOD))
        fail($sformatf("strobe %0d fell %.3f ns after E0, not at E%0d", index,
                       fall_time[index] - start_time, 3 * position + 3));

      last_change = -1.0e9;
      for (int event_index = 0; event_index < code_events; event_index++)
        if (code_time[event_index] < rise_time[index] + TOLERANCE)
          last_change = code_time[event_index];
      if (last_change > rise_time[index] - 2.5 * PERIOD + TOLERANCE)
        fail($sformatf("strobe %0d came %.3f ns after a code change", index,
                       rise_time[index] - last_change));
      for (int event_index = 0; event_index < code_events; event_index++)
        if (code_time[event_index] > rise_time[index] - TOLERANCE
            && code_time[event_index] < trial_time + 3.0 * PERIOD - TOLERANCE)
          fail($sformatf("code changed under strobe %0d", index));

      // successive approximation on the comparator's own decisions
      if (index == 6) begin
        result_a = trial;
        trial = MIDSCALE;
      end
      if (rise_swap[index] !== (index >= 6))
        fail($sformatf("swap was %0d at strobe %0d", rise_swap[index], index));
      if (rise_code[index] != trial)
        fail($sformatf("strobe %0d tried code %0d, expected %0d", index, rise_code[index], trial));
      keep = index < 6 ? rise_comp[index] : !rise_comp[index];
      if (!keep) trial &= ~(1 << bit_index);
      if (bit_index > 0) trial |= 1 << (bit_index - 1);
    end

    expected_final = (result_a + trial + 1) >> 1;
    if (code !== expected_final)
      fail($sformatf("final code %0d, expected (%0d + %0d + 1) >> 1 = %0d from the decisions",
                     code, result_a, trial, expected_final));

    // nothing moves in the three clocks after done
    for (int index = 0; index < code_events; index++)
      if (code_time[index] > start_time + 42 * PERIOD + TOLERANCE)
        fail("code changed after done");
  endtask

  // one calibration with start raised again on clock busy_start (0: never)
  task automatic calibrate(input int busy_start, output int final_code);
    int expected_final;

    cases++;
    clear_log();
    @(negedge clk);
    logging = 1'b1;
    start = 1'b1;
    @(posedge clk);
    start_time = $realtime;
    for (int index = 1; index <= 45; index++) begin
      @(negedge clk);
      start = index == busy_start;
      @(posedge clk);
    end
    @(negedge clk);
    start = 1'b0;
    logging = 1'b0;
    final_code = code;
    check_sequence(expected_final);
  endtask

  task automatic check_null(input int final_code);
    real null_value;
    real residual;

    null_value = null_code();
    if (null_value < 0.0) begin
      if (final_code != 0)
        fail($sformatf("offset below the range ended at %0d, not 0", final_code));
    end else if (null_value > 63.0) begin
      if (final_code != 63)
        fail($sformatf("offset above the range ended at %0d, not 63", final_code));
    end else begin
      residual = final_code - null_value;
      if (residual < 0.0) residual = -residual;
      if (residual > worst_residual) worst_residual = residual;
      if (residual > bound_lsb)
        fail($sformatf({"final code %0d is %.3f LSB from the null %.3f ",
                        "(offset %.3f mV, voc %.3f mV, lag %.3f)"},
                       final_code, residual, null_value, offset_mv, voc_mv, lag));
    end
  endtask

  function automatic int draw(input int low, input int high);
    return $dist_uniform(case_seed, low, high);
  endfunction

  task automatic random_case(input int index);
    int final_code;
    int busy_start;

    case_name = $sformatf("case %0d", index);
    offset_mv = draw(0, OFFSET_MAX_UV) / 1000.0 * (index % 2 ? -1.0 : 1.0);
    voc_mv = draw(0, VOC_MAX_UV) / 1000.0 * (index / 2 % 2 ? -1.0 : 1.0);
    lag = draw(LAG_MIN_PERMILLE, LAG_MAX_PERMILLE) / 1000.0;
    busy_start = index % 5 == 0 ? draw(1, 42) : 0;
    calibrate(busy_start, final_code);
    check_null(final_code);
  endtask

  task automatic pinned_case(input int index);
    int final_code;

    case_name = $sformatf("pinned %0d", index);
    offset_mv = draw(PINNED_MIN_UV, PINNED_MAX_UV) / 1000.0 * (index % 2 ? -1.0 : 1.0);
    voc_mv = draw(-VOC_MAX_UV, VOC_MAX_UV) / 1000.0;
    lag = LAG_MAX_PERMILLE / 1000.0;
    calibrate(0, final_code);
    if (final_code != (offset_mv > 0.0 ? 63 : 0))
      fail($sformatf("offset %.3f mV ended at %0d", offset_mv, final_code));
  endtask

  task automatic check_quiet(input string when);
    if (cen !== 1'b0 || swap !== 1'b0 || strobe !== 1'b0)
      fail($sformatf("cen %b swap %b strobe %b %s", cen, swap, strobe, when));
  endtask

  // auto low: code follows the pins with no clock, and start does nothing
  task automatic manual_mode();
    case_name = "manual mode";
    cases++;
    @(negedge clk);
    auto = 1'b0;
    clock_on = 1'b0;
    for (int index = 0; index < 20; index++) begin
      trim_pins = index == 0 ? 6'd0 : index == 1 ? 6'd63 : 6'(draw(0, 63));
      #1;
      if (code !== trim_pins)
        fail($sformatf("code %b with the pins at %b and no clock", code, trim_pins));
      check_quiet("with no clock");
    end
    clock_on = 1'b1;

    clear_log();
    @(negedge clk);
    logging = 1'b1;
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    for (int index = 0; index < 45; index++) begin
      @(negedge clk);
      trim_pins = 6'(draw(0, 63));
      #1;
      if (code !== trim_pins) fail($sformatf("code %b with the pins at %b", code, trim_pins));
      check_quiet("after a start in manual mode");
    end
    logging = 1'b0;
    if (rises != 0 || cen_events != 0 || swap_events != 0)
      fail($sformatf("%0d strobes, %0d cen and %0d swap changes in manual mode", rises, cen_events,
                     swap_events));
    @(negedge clk);
    auto = 1'b1;
  endtask

  // reset after clock E<edge> plus a fraction of a clock, then a whole calibration
  task automatic reset_during(input int edge_index, input real fraction);
    int final_code;

    case_name = $sformatf("reset at E%0d + %.2f", edge_index, fraction);
    cases++;
    offset_mv = 4.0;
    voc_mv = -9.0;
    lag = 0.02;
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    repeat (edge_index) @(posedge clk);
    #(fraction * PERIOD);
    rst_n = 1'b0;
    #0.1;
    if (code !== MIDSCALE || done !== 1'b0)
      fail($sformatf("code %0d done %b in reset", code, done));
    check_quiet("in reset");
    repeat (2) @(posedge clk);
    #1;
    if (code !== MIDSCALE || done !== 1'b0)
      fail($sformatf("code %0d done %b held in reset", code, done));
    check_quiet("held in reset");

    clear_log();
    logging = 1'b1;
    @(negedge clk);
    rst_n = 1'b1;
    repeat (6) @(posedge clk);
    @(negedge clk);
    logging = 1'b0;
    if (code_events != 0 || rises != 0 || cen_events != 0 || swap_events != 0 || done_events != 0)
      fail("outputs moved after reset with no start");

    case_name = {case_name, ", calibration after"};
    offset_mv = -6.5;
    voc_mv = 11.0;
    calibrate(0, final_code);
    check_null(final_code);
  endtask

  // auto low in pass b ends the calibration: no strobe, cen and swap low
  task automatic auto_dropped();
    int final_code;

    case_name = "auto dropped in pass b";
    cases++;
    offset_mv = 2.0;
    voc_mv = 5.0;
    lag = 0.02;
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    repeat (24) @(posedge clk);
    @(negedge clk);
    auto = 1'b0;
    trim_pins = 6'd17;
    #1;
    if (code !== 6'd17) fail($sformatf("code %0d with auto low, not the pins", code));
    check_quiet("with auto low");

    clear_log();
    logging = 1'b1;
    repeat (3) @(negedge clk);
    auto = 1'b1;
    repeat (45) @(negedge clk);
    logging = 1'b0;
    if (rises != 0 || cen_events != 0 || swap_events != 0)
      fail("the calibration went on after auto fell");

    case_name = "calibration after auto dropped";
    calibrate(0, final_code);
    check_null(final_code);
  endtask

  initial begin
    real lowest;
    real highest;
    real inl;
    int  final_code;

    for (int value = 0; value < 64; value++) begin
      inl = 0.0;
      for (int index = 0; index < 6; index++)
        if (value >> index & 1) inl += weight_error(index);
      dnl_mv[value] = inl * LSB_MV;
    end

    // the two floors round by up to one LSB, and the nonlinearity, the lag of a 16 LSB step
    // and four sigma of decision noise can each move both passes' trip points the same way
    lowest = 0.0;
    highest = 0.0;
    for (int value = 0; value < 64; value++) begin
      if (dnl_mv[value] < lowest) lowest = dnl_mv[value];
      if (dnl_mv[value] > highest) highest = dnl_mv[value];
    end
    bound_lsb = 1.0 + (highest - lowest) / LSB_MV + 16.0 * LAG_MAX_PERMILLE / 1000.0
                + 4.0 * NOISE_UV / 1000.0 / LSB_MV;
    $display("bound %.3f LSB", bound_lsb);

    offset_mv = 0.0;
    voc_mv = 0.0;
    lag = 0.0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    auto = 1'b1;
    repeat (2) @(negedge clk);

    manual_mode();
    for (int index = 0; index < RANDOM_CASES; index++) random_case(index);
    for (int index = 0; index < PINNED_CASES; index++) pinned_case(index);
    reset_during(2, 0.25);
    reset_during(5, 0.75);
    reset_during(21, 0.25);
    reset_during(26, 0.75);
    reset_during(41, 0.5);
    reset_during(42, 0.25);
    auto_dropped();

    $display("SUMMARY cases=%0d failures=%0d worst_residual_lsb=%.3f bound_lsb=%.3f", cases,
             failures, worst_residual, bound_lsb);
    $finish;
  end

endmodule
