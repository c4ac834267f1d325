// Self-checking testbench of alcub_cal around the behavioural buffer and detector
`timescale 1ns / 1ps

module alcub_cal_tb;

  localparam real PERIOD_NS     = 500_000.0;
  localparam real FIRST_EDGE_NS = 50_000.0;
  // rising edges from the release of rst_n to the one that raises DONE
  localparam int  DONE_EDGES    = 9;
  localparam int  LOAD_EDGES    = 3;
  localparam int  TIMEOUT_EDGES = 20;
  // clock skew assumed at the AZ and PHB gates against the registers that enable them
  localparam real SKEW_NS       = 1.0;
  localparam real TOLERANCE_NS  = 0.01;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  real        offset_lsb = 0.0;
  logic       det;
  logic       bg_req = 1'b0;
  logic       load = 1'b0;
  logic [5:0] code = 6'd0;
  logic [5:0] trim;
  logic       cal;
  logic       az;
  logic       phb;
  logic       det_en;
  logic       done;
  logic       hold;

  alcub_cal dut (
    .clk    (clk),
    .rst_n  (rst_n),
    .det    (det),
    .bg_req (bg_req),
    .load   (load),
    .code   (code),
    .trim   (trim),
    .cal    (cal),
    .az     (az),
    .phb    (phb),
    .det_en (det_en),
    .done   (done),
    .hold   (hold)
  );

  alcub_cal_model model (
    .offset_lsb (offset_lsb),
    .trim       (trim),
    .cal        (cal),
    .az         (az),
    .phb        (phb),
    .det_en     (det_en),
    .det        (det)
  );

  // 2 kHz clock
  initial begin
    #(FIRST_EDGE_NS);
    forever begin
      clk = 1'b1;
      #(PERIOD_NS / 2);
      clk = 1'b0;
      #(PERIOD_NS / 2);
    end
  end

  // results
  int    failures = 0;
  int    checks = 0;
  int    cases = 0;
  string case_name = "";

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("miss: %s: %s (%.1f us)", case_name, what, $realtime / 1000.0);
    end
  endtask

  // sequence monitors
  // Each monitor notes the first time its rule breaks, and every case ends with one check
  // per monitor.
  localparam int MONITORS = 24;
  localparam int UNKNOWN = 0,
                 OVERLAP = 1,
                 GLITCH = 2,
                 SKEW = 3,
                 SHORT_PHASE = 4,
                 PHB_WITHOUT_CAL = 5,
                 AZ_WITHOUT_CAL = 6,
                 DETEN = 7,
                 DONE_FELL = 8,
                 CODE_OFF_EDGE = 9,
                 CODE_IN_B = 10,
                 CODE_IDLE = 11,
                 HOLD_LOW = 12,
                 HOLD_RISE = 13,
                 HOLD_FALL = 14,
                 HOLD_GAP = 15,
                 HOLD_LONG = 16,
                 RESET_STATE = 17,
                 UNASKED = 18,
                 MISSED = 19,
                 CYCLE_LENGTH = 20,
                 SECOND_TEST = 21,
                 BIG_STEP = 22,
                 WRONG_CODE = 23;

  function automatic string monitor_name(input int which);
    case (which)
      UNKNOWN:         return "an output unknown";
      OVERLAP:         return "AZ and PHB high together";
      GLITCH:          return "zero-width pulse on AZ or PHB";
      SKEW:            return "AZ or PHB would pulse with 1 ns of clock skew at its gate";
      SHORT_PHASE:     return "phase A or B shorter than 40% of a period, or B not right after A";
      PHB_WITHOUT_CAL: return "PHB high with CAL low";
      AZ_WITHOUT_CAL:  return "AZ high with CAL low";
      DETEN:           return "DETEN differs from CAL";
      DONE_FELL:       return "DONE fell without a reset";
      CODE_OFF_EDGE:   return "code changed off a rising edge";
      CODE_IN_B:       return "code changed during phase B";
      CODE_IDLE:       return "code changed with CAL low after DONE";
      HOLD_LOW:        return "HOLD low with CAL high";
      HOLD_RISE:       return "HOLD rose without CAL";
      HOLD_FALL:       return "HOLD fell other than half a period after CAL";
      HOLD_GAP:        return "HOLD low for less than a period between cycles";
      HOLD_LONG:       return "output held longer than 2.5 periods in a background cycle";
      RESET_STATE:     return "reset did not raise CAL and HOLD at once with the reset state";
      UNASKED:         return "background cycle without BG_REQ, or at the edge after CAL fell";
      MISSED:          return "BG_REQ high after DONE but no background cycle started";
      CYCLE_LENGTH:    return "background cycle not two periods with two decisions (one at 111111)";
      SECOND_TEST:     return "second test of a background cycle not at k + 1";
      BIG_STEP:        return "background cycle moved the code by more than one step";
      WRONG_CODE:      return "background cycle ended on the wrong code";
      default:         return "unnamed monitor";
    endcase
  endfunction

  // first time each rule broke in the case, negative while it holds
  realtime first_seen[MONITORS];

  bit      checking = 0;
  // rising edges since the release of rst_n
  int      release_edges = 0;
  int      decisions;
  int      cycles;
  int      cycle_codes[$];
  logic [5:0] phase_b_code;
  bit      in_phase_b;

  realtime clk_rise_ns = -1.0;
  realtime cal_rise_ns = -1.0;
  realtime cal_fall_ns = -1.0;
  realtime hold_rise_ns = -1.0;
  realtime hold_fall_ns = -1.0;
  realtime rst_fall_ns = -1.0;
  realtime az_rise_ns = -1.0;
  realtime az_fall_ns = -1.0;
  realtime phb_rise_ns = -1.0;
  realtime az_change_ns = -1.0;
  realtime phb_change_ns = -1.0;

  task automatic note(input int which);
    if (checking && first_seen[which] < 0.0)
      first_seen[which] = $realtime;
  endtask

  task automatic clear_monitors();
    foreach (first_seen[i])
      first_seen[i] = -1.0;
    release_edges = 0;
    cycle_codes.delete();
    in_phase_b = 0;
    decisions  = 0;
    cycles     = 0;
  endtask

  task automatic check_monitors();
    string what;
    for (int which = 0; which < MONITORS; which++) begin
      what = monitor_name(which);
      if (first_seen[which] >= 0.0)
        what = $sformatf("%s, first at %.1f us", what, first_seen[which] / 1000.0);
      check(first_seen[which] < 0.0, what);
    end
  endtask

  function automatic bit near_reset(input realtime when);
    return rst_fall_ns >= 0.0 && when - rst_fall_ns <= 2.0 * SKEW_NS && rst_fall_ns - when <= 2.0 * SKEW_NS;
  endfunction

  function automatic bit at(input realtime when, input realtime expected);
    return when - expected <= TOLERANCE_NS && expected - when <= TOLERANCE_NS;
  endfunction

  // sampled every microsecond between edges
  initial begin
    #(610.0);
    forever begin
      if (checking) begin
        // Icarus 13 reads $isunknown of a concatenation as 1, so the bits are XOR-reduced.
        if ((^{trim, cal, az, phb, det_en, done, hold}) === 1'bx)
          note(UNKNOWN);
        if (az === 1'b1 && phb === 1'b1)
          note(OVERLAP);
        if (phb === 1'b1 && cal !== 1'b1)
          note(PHB_WITHOUT_CAL);
        if (az === 1'b1 && cal !== 1'b1)
          note(AZ_WITHOUT_CAL);
        if (det_en !== cal)
          note(DETEN);
        if (cal === 1'b1 && hold !== 1'b1)
          note(HOLD_LOW);

        if (phb === 1'b1) begin
          if (!in_phase_b) begin
            phase_b_code = trim;
            in_phase_b   = 1;
          end else if (trim !== phase_b_code) begin
            note(CODE_IN_B);
          end
        end else begin
          in_phase_b = 0;
        end
      end
      #(1000.0);
    end
  end

  always @(posedge clk) begin
    clk_rise_ns = $realtime;
    release_edges++;
  end

  always @(negedge rst_n) begin
    rst_fall_ns = $realtime;
    #(0.001);
    if (!(cal === 1'b1 && hold === 1'b1 && done === 1'b0 && det_en === 1'b1 && phb === 1'b0
          && trim === 6'b100000))
      note(RESET_STATE);
  end

  always @(negedge done) begin
    if (rst_fall_ns != $realtime)
      note(DONE_FELL);
  end

  // The code moves only at a rising edge, and after DONE only at the edge where CAL falls or
  // within a background cycle. A reset moves it at once.
  realtime trim_change_ns;

  always @(trim) begin
    trim_change_ns = $realtime;
    #(0.001);
    if (rst_fall_ns != trim_change_ns) begin
      if (clk_rise_ns != trim_change_ns)
        note(CODE_OFF_EDGE);
      if (done === 1'b1 && cal === 1'b0 && cal_fall_ns != trim_change_ns)
        note(CODE_IDLE);
    end
  end

  // HOLD
  always @(cal) begin
    if (cal === 1'b1)
      cal_rise_ns = $realtime;
    else if (cal === 1'b0)
      cal_fall_ns = $realtime;
  end

  always @(cal, hold) begin
    #(0.001);
    if (cal === 1'b1 && hold !== 1'b1)
      note(HOLD_LOW);
  end

  bit held_for_cycle = 0;

  realtime hold_change_ns;

  always @(hold) begin
    hold_change_ns = $realtime;
    #(0.001);
    if (hold === 1'b1) begin
      if (cal_rise_ns != hold_change_ns)
        note(HOLD_RISE);
      if (hold_fall_ns >= 0.0 && rst_fall_ns != hold_change_ns && hold_change_ns - hold_fall_ns < PERIOD_NS - TOLERANCE_NS)
        note(HOLD_GAP);
      hold_rise_ns = hold_change_ns;
    end else if (hold === 1'b0) begin
      if (!at(hold_change_ns, cal_fall_ns + PERIOD_NS / 2))
        note(HOLD_FALL);
      if (held_for_cycle && hold_change_ns - hold_rise_ns > 2.5 * PERIOD_NS + TOLERANCE_NS)
        note(HOLD_LONG);
      hold_fall_ns = hold_change_ns;
    end
  end

  // background cycles
  // The values read at the rising edge are the ones before it, because the registers move
  // later in the same time step.
  function automatic int tracked(input int k, input real offset);
    if (!(offset > $itor(k) - 31.75))
      return (k == 0) ? 0 : k - 1;
    if (k == 63)
      return 63;
    if (offset > $itor(k + 1) - 31.75)
      return k + 1;
    return k;
  endfunction

  bit   in_cycle = 0;
  bit   fell_at_last_edge = 0;
  bit   offset_moved;
  int   cycle_k;
  int   cycle_edges;
  int   cycle_decisions;
  real  cycle_offset;

  logic cal_before;
  logic done_before;
  logic request_before;
  bit   may_start;
  int   tracked_code;

  always @(posedge clk) begin
    cal_before     = cal;
    done_before    = done;
    request_before = bg_req;
    #(0.001);
    if (rst_n === 1'b1 && done_before === 1'b1 && cal_before === 1'b0) begin
      may_start = request_before === 1'b1 && !fell_at_last_edge;
      if (cal === 1'b1 && !may_start)
        note(UNASKED);
      if (cal !== 1'b1 && may_start)
        note(MISSED);
      if (cal === 1'b1) begin
        in_cycle        = 1;
        held_for_cycle  = 1;
        offset_moved    = 0;
        cycle_k         = trim;
        cycle_edges     = 0;
        cycle_decisions = 0;
        cycle_offset    = offset_lsb;
      end
    end else if (in_cycle) begin
      cycle_edges++;
      if (cal === 1'b0) begin
        in_cycle = 0;
        if (cycle_edges != ((cycle_k == 63) ? 1 : 2) || cycle_decisions != cycle_edges)
          note(CYCLE_LENGTH);
        if (trim > cycle_k + 1 || trim + 1 < cycle_k)
          note(BIG_STEP);
        tracked_code = tracked(cycle_k, cycle_offset);
        if (!offset_moved && trim !== tracked_code[5:0])
          note(WRONG_CODE);
        cycle_codes.push_back(trim);
        cycles++;
      end else if (cycle_edges == 1 && cycle_k != 63 && trim !== cycle_k + 1) begin
        note(SECOND_TEST);
      end
    end
    fell_at_last_edge = cal_before === 1'b1 && cal === 1'b0;
    if (rst_n !== 1'b1)
      fell_at_last_edge = 0;
  end

  always @(negedge rst_n) begin
    in_cycle       = 0;
    held_for_cycle = 0;
  end

  always @(offset_lsb) begin
    if (in_cycle)
      offset_moved = 1;
  end

  // AZ and PHB
  // The glitch monitor looks for two changes of AZ or PHB in one time step.
  always @(az) begin
    if (az_change_ns == $realtime)
      note(GLITCH);
    az_change_ns = $realtime;
    if (az === 1'b1)
      az_rise_ns = $realtime;
    else if (az === 1'b0)
      az_fall_ns = $realtime;
  end

  always @(phb) begin
    if (phb_change_ns == $realtime)
      note(GLITCH);
    phb_change_ns = $realtime;
    if (phb === 1'b1)
      phb_rise_ns = $realtime;
  end

  // Every phase B must follow a whole phase A that ended just before it. The checks wait
  // 1 ns so that AZ and PHB, which switch in the same time step, have both settled. A reset
  // may cut a phase short.
  always @(posedge phb) begin
    #(1.0);
    decisions++;
    if (in_cycle)
      cycle_decisions++;
    if (az_fall_ns < 0.0 || phb_rise_ns - az_fall_ns > 0.01 * PERIOD_NS
        || (az_fall_ns - az_rise_ns < 0.4 * PERIOD_NS && !(rst_fall_ns >= az_rise_ns - 2.0 * SKEW_NS)))
      note(SHORT_PHASE);
  end

  always @(negedge phb) begin
    #(1.0);
    if (phb_rise_ns >= 0.0 && phb_change_ns - phb_rise_ns < 0.4 * PERIOD_NS && !near_reset(phb_change_ns))
      note(SHORT_PHASE);
  end

  // AZ and PHB are the clock gated by register outputs. We rebuild both gates from the
  // design's own enables with the clock 1 ns late and 1 ns early at the gate, as skew in the
  // tree could place it. Any pulse shorter than 40% of a period is then a glitch that the
  // zero-delay outputs hide.
  logic clk_late;
  logic cal_late;
  logic az_stop_late;
  logic phb_en_late;
  assign #(SKEW_NS) clk_late     = clk;
  assign #(SKEW_NS) cal_late     = dut.cal;
  assign #(SKEW_NS) az_stop_late = dut.az_stop;
  assign #(SKEW_NS) phb_en_late  = dut.phb_en;

  logic [3:0] skewed;
  assign skewed = {clk_late && dut.cal && !dut.az_stop,
                   clk && cal_late && !az_stop_late,
                   !clk_late && dut.phb_en && dut.cal,
                   !clk && phb_en_late && cal_late};

  realtime skewed_change_ns[4] = '{-1.0, -1.0, -1.0, -1.0};
  logic [3:0] skewed_before = 4'b0000;

  always @(skewed) begin
    for (int i = 0; i < 4; i++) begin
      if (skewed[i] !== skewed_before[i]) begin
        if (skewed_change_ns[i] >= 0.0 && $realtime - skewed_change_ns[i] < 0.4 * PERIOD_NS
            && !near_reset(skewed_change_ns[i]) && !near_reset($realtime))
          note(SKEW);
        skewed_change_ns[i] = $realtime;
      end
    end
    skewed_before = skewed;
  end

  // case steps
  task automatic start_case(input string name);
    case_name = name;
    cases++;
  endtask

  task automatic check_reset_state(input string when);
    check(trim === 6'b100000 && cal === 1'b1 && hold === 1'b1 && done === 1'b0 && det_en === 1'b1
          && phb === 1'b0,
          $sformatf("%s: trim %b cal %b hold %b done %b det_en %b phb %b, expected the reset state",
                    when, trim, cal, hold, done, det_en, phb));
  endtask

  // Reset held across two rising edges and released in the low phase, as on the chip, with
  // the inputs set while it is held.
  task automatic restart(input real offset, input bit request, input bit take, input bit [5:0] stored);
    @(negedge clk);
    #(PERIOD_NS / 5);
    rst_n = 1'b0;
    #(1.0);
    check_reset_state("reset asserted");
    offset_lsb = offset;
    bg_req     = request;
    load       = take;
    code       = stored;
    repeat (2) @(posedge clk);
    @(negedge clk);
    #(PERIOD_NS / 5);
    check_reset_state("before release");
    clear_monitors();
    checking = 1;
    rst_n = 1'b1;
  endtask

  task automatic end_case();
    check_monitors();
    checking = 0;
  endtask

  // Counts rising edges from the release until DONE.
  task automatic wait_done(output int edges);
    while (done !== 1'b1 && release_edges < TIMEOUT_EDGES) begin
      @(posedge clk);
      #(1.0);
    end
    edges = release_edges;
    check(done === 1'b1, $sformatf("DONE never rose within %0d edges", TIMEOUT_EDGES));
  endtask

  task automatic finish_search(input real offset, input int expected, input bit in_range);
    int edges;
    real residual;
    wait_done(edges);
    check(edges == DONE_EDGES, $sformatf("DONE after %0d edges, expected %0d", edges, DONE_EDGES));
    check(decisions == 6, $sformatf("%0d decisions, expected 6", decisions));
    check(trim === expected[5:0], $sformatf("offset %.3f LSB ended on code %0d, expected %0d",
                                            offset, trim, expected));
    if (in_range) begin
      residual = offset - ($itor(trim) - 31.25);
      check(residual <= 0.5 && residual >= -0.5,
            $sformatf("residual %.3f LSB after trim", residual));
    end
  endtask

  task automatic finish_load(input int stored);
    int edges;
    wait_done(edges);
    check(edges == LOAD_EDGES, $sformatf("DONE after %0d edges with LOAD, expected %0d", edges, LOAD_EDGES));
    check(decisions == 0, $sformatf("%0d decisions with LOAD, expected none", decisions));
    check(trim === stored[5:0] && cal === 1'b0,
          $sformatf("code %0d and CAL %b after LOAD of %0d", trim, cal, stored));
  endtask

  // Waits for a number of background cycles to end, four periods each at most.
  task automatic wait_cycles(input int count);
    int edges;
    edges = 0;
    while (cycles < count && edges < 4 * count + 4) begin
      @(posedge clk);
      edges++;
      #(1.0);
    end
    check(cycles >= count, $sformatf("%0d background cycles, expected %0d", cycles, count));
  endtask

  // watch the code and the parked detector for a few periods
  task automatic settle();
    repeat (3) @(posedge clk);
    #(PERIOD_NS / 4);
  endtask

  function automatic int floor_code(input real offset);
    real code;
    code = $floor(offset + 31.75);
    if (code < 0.0)
      return 0;
    if (code > 63.0)
      return 63;
    return int'(code);
  endfunction

  // codes after each background cycle, as found and as expected
  int expected_codes[$];

  function automatic string codes_text(int codes[$]);
    string text;
    text = "";
    foreach (codes[i])
      text = {text, (i == 0) ? "" : " ", $sformatf("%0d", codes[i])};
    return text;
  endfunction

  task automatic check_codes();
    bit same;
    same = cycle_codes.size() >= expected_codes.size();
    foreach (expected_codes[i])
      if (same && cycle_codes[i] != expected_codes[i])
        same = 0;
    check(same, $sformatf("codes after each cycle %s, expected %s", codes_text(cycle_codes), codes_text(expected_codes)));
  endtask

  task automatic expect_codes(input int value, input int count);
    expected_codes.delete();
    repeat (count) expected_codes.push_back(value);
  endtask

  // start-up search
  task automatic search(input string name, input real offset, input int expected, input bit in_range);
    start_case(name);
    restart(offset, 1'b0, 1'b0, 6'd0);
    finish_search(offset, expected, in_range);
    settle();
    check(cycles == 0, $sformatf("%0d background cycles without BG_REQ", cycles));
    end_case();
  endtask

  // From a loaded code, one step a cycle to the code that the search gives.
  task automatic track(input string name, input real offset, input int start);
    int step;
    int target;
    start_case(name);
    target = floor_code(offset);
    step = start;
    expected_codes.delete();
    for (int i = 0; i < 6; i++) begin
      if (step < target)
        step++;
      else if (step > target)
        step--;
      expected_codes.push_back(step);
    end
    restart(offset, 1'b1, 1'b1, start[5:0]);
    finish_load(start);
    wait_cycles(expected_codes.size());
    check_codes();
    end_case();
  endtask

  // A search, then background cycles at the same offset, which must keep its code.
  task automatic no_hunting(input string name, input real offset, input int count);
    int expected;
    start_case(name);
    expected = floor_code(offset);
    restart(offset, 1'b0, 1'b0, 6'd0);
    finish_search(offset, expected, 1);
    @(negedge clk);
    #(PERIOD_NS / 5);
    bg_req = 1'b1;
    expect_codes(expected, count);
    wait_cycles(count);
    check_codes();
    end_case();
  endtask

  // A reset in a background cycle, some time after CAL rises, then a new search.
  task automatic reset_in_cycle(input string name, input real offset, input int stored,
                                input real after_ns, input bit request, input real new_offset);
    start_case(name);
    restart(offset, 1'b1, 1'b1, stored[5:0]);
    finish_load(stored);
    @(posedge cal);
    #(after_ns);
    rst_n = 1'b0;
    #(0.001);
    check(cal === 1'b1 && hold === 1'b1, $sformatf("CAL %b and HOLD %b at once after the reset", cal, hold));
    #(1.0);
    check_reset_state("reset asserted in the cycle");
    offset_lsb = new_offset;
    bg_req     = request;
    load       = 1'b0;
    repeat (2) @(posedge clk);
    @(negedge clk);
    #(PERIOD_NS / 5);
    check_reset_state("before release");
    decisions     = 0;
    release_edges = 0;
    rst_n = 1'b1;
    finish_search(new_offset, floor_code(new_offset), 1);
    settle();
    end_case();
  endtask

  real fractions[] = '{0.1, 1.37, 5.83, 12.6, 20.2, 27.9, 31.6};
  int  boundaries[] = '{1, 2, 16, 31, 32, 33, 48, 62, 63};
  int  stored_codes[] = '{0, 1, 21, 42, 62, 63};

  initial begin
    int         last;
    bit         monotonic;
    logic [5:0] stored;

    // every code, offset in the middle of its interval
    for (int code = 0; code < 64; code++)
      search($sformatf("code %0d", code), $itor(code) - 31.25, code, 1);

    // both signs off the grid
    foreach (fractions[i]) begin
      search($sformatf("offset +%.2f", fractions[i]), fractions[i], floor_code(fractions[i]), 1);
      search($sformatf("offset -%.2f", fractions[i]), -fractions[i], floor_code(-fractions[i]), 1);
    end

    // Code k is kept when the offset lies above k - 31.75 LSB, because the search
    // compares with the half cell on TB.
    foreach (boundaries[i]) begin
      search($sformatf("just above boundary %0d", boundaries[i]),
             $itor(boundaries[i]) - 31.75 + 0.02, boundaries[i], 1);
      search($sformatf("just below boundary %0d", boundaries[i]),
             $itor(boundaries[i]) - 31.75 - 0.02, boundaries[i] - 1, 1);
    end

    // beyond the range
    search("beyond the top", 32.3, 63, 0);
    search("far beyond the top", 40.0, 63, 0);
    search("beyond the bottom", -31.8, 0, 0);
    search("far beyond the bottom", -40.0, 0, 0);

    // reset in phase B of bit 2, released before the next edge
    search("before a reset in phase B", 10.3, 42, 1);
    start_case("reset in phase B, released in the same phase");
    restart(10.3, 1'b0, 1'b0, 6'd0);
    repeat (4) @(posedge clk);
    @(negedge clk);
    #(PERIOD_NS / 5);
    rst_n = 1'b0;
    #(1.0);
    check_reset_state("reset asserted in phase B");
    checking = 0;
    offset_lsb = -7.6;
    #(PERIOD_NS / 10);
    check_reset_state("reset held");
    clear_monitors();
    checking = 1;
    rst_n = 1'b1;
    finish_search(-7.6, 24, 1);
    settle();
    end_case();

    // reset in phase A of bit 4, held across one edge
    start_case("reset in phase A, held across an edge");
    restart(3.1, 1'b0, 1'b0, 6'd0);
    repeat (3) @(posedge clk);
    #(PERIOD_NS / 8);
    rst_n = 1'b0;
    #(1.0);
    check_reset_state("reset asserted in phase A");
    checking = 0;
    offset_lsb = -20.4;
    @(posedge clk);
    #(PERIOD_NS / 8);
    check_reset_state("reset held across an edge");
    clear_monitors();
    checking = 1;
    rst_n = 1'b1;
    finish_search(-20.4, 11, 1);
    settle();
    end_case();

    // released in phase A, a quarter period after an edge
    start_case("released in phase A");
    offset_lsb = -0.6;
    @(negedge clk);
    rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #(PERIOD_NS / 4);
    clear_monitors();
    checking = 1;
    rst_n = 1'b1;
    finish_search(-0.6, 31, 1);
    settle();
    end_case();

    // LOAD: the stored code at the wait edge, no search, and no cycle without BG_REQ
    foreach (stored_codes[i]) begin
      stored = stored_codes[i];
      start_case($sformatf("load %0d", stored));
      restart(5.3, 1'b0, 1'b1, stored);
      finish_load(stored);
      load = 1'b0;
      settle();
      check(trim === stored && cycles == 0,
            $sformatf("code %0d after %0d cycles without BG_REQ, expected %0d", trim, cycles, stored));
      end_case();
    end

    start_case("load, released in phase A");
    offset_lsb = 5.3;
    load = 1'b1;
    code = 6'd11;
    @(negedge clk);
    rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #(PERIOD_NS / 4);
    clear_monitors();
    checking = 1;
    rst_n = 1'b1;
    finish_load(11);
    settle();
    end_case();

    // LOAD raised after the wait edge is too late and leaves the search alone
    start_case("LOAD raised during the search");
    restart(-12.6, 1'b0, 1'b0, 6'd0);
    repeat (5) @(posedge clk);
    #(PERIOD_NS / 5);
    load = 1'b1;
    code = 6'd50;
    finish_search(-12.6, 19, 1);
    load = 1'b0;
    settle();
    end_case();

    // tracking from two codes above and two below
    track("track down from two above, offset +5.30", 5.3, 39);
    track("track up from two below, offset +5.30", 5.3, 35);
    track("track down from two above, offset -12.60", -12.6, 21);
    track("track up from two below, offset -12.60", -12.6, 17);
    track("track down from two above, just above boundary 32", 0.27, 34);
    track("track up from two below, just below boundary 32", 0.23, 29);

    // both ends
    track("saturate at 000000", -40.0, 2);
    track("stay at 000000, offset in range", -31.25, 0);
    track("saturate at 111111, only k tested", 40.0, 61);
    track("stay at 111111, offset in range", 31.75, 63);
    track("leave 111111 after its only test", 30.95, 63);
    track("to 111111 from below, offset in range", 31.6, 61);

    // no hunting at a fixed offset
    no_hunting("no hunting, offset -7.60", -7.6, 6);
    no_hunting("no hunting, just above boundary 32", 0.27, 6);
    no_hunting("no hunting, just below boundary 32", 0.23, 6);
    no_hunting("no hunting, just below boundary 1", 1.0 - 31.75 - 0.02, 6);
    no_hunting("no hunting, just above boundary 63", 63.0 - 31.75 + 0.02, 6);

    // BG_REQ high from reset: the search as usual, then cycles back to back
    start_case("BG_REQ high during the search and after");
    restart(-7.6, 1'b1, 1'b0, 6'd0);
    finish_search(-7.6, 24, 1);
    check(cal === 1'b0 && hold === 1'b1, $sformatf("CAL %b HOLD %b at DONE", cal, hold));
    expect_codes(24, 5);
    wait_cycles(5);
    check_codes();
    end_case();

    // one request, one cycle
    start_case("one request for one cycle");
    restart(5.3, 1'b0, 1'b1, 6'd38);
    finish_load(38);
    repeat (3) @(posedge clk);
    #(PERIOD_NS / 5);
    bg_req = 1'b1;
    @(posedge clk);
    #(PERIOD_NS / 5);
    bg_req = 1'b0;
    repeat (8) @(posedge clk);
    check(cycles == 1, $sformatf("%0d background cycles for one request", cycles));
    expect_codes(37, 1);
    check_codes();
    end_case();

    // an offset that drifts while the cycles run
    start_case("offset drifting up, then down");
    restart(-2.0, 1'b0, 1'b0, 6'd0);
    finish_search(-2.0, 29, 1);
    @(negedge clk);
    bg_req = 1'b1;
    for (int i = 0; i < 40; i++) begin
      #(PERIOD_NS / 3);
      offset_lsb = offset_lsb + 0.05;
      #(PERIOD_NS * 2 / 3);
    end
    wait_cycles(cycles + 4);
    check(trim === floor_code(offset_lsb), $sformatf("code %0d after the rise to %.2f LSB, expected %0d",
                                                     trim, offset_lsb, floor_code(offset_lsb)));
    monotonic = 1;
    foreach (cycle_codes[i])
      if (i > 0 && cycle_codes[i] < cycle_codes[i - 1])
        monotonic = 0;
    check(monotonic, $sformatf("codes %s went down while the offset rose", codes_text(cycle_codes)));
    last = cycle_codes.size();
    for (int i = 0; i < 60; i++) begin
      #(PERIOD_NS / 3);
      offset_lsb = offset_lsb - 0.05;
      #(PERIOD_NS * 2 / 3);
    end
    wait_cycles(cycles + 4);
    check(trim === floor_code(offset_lsb), $sformatf("code %0d after the fall to %.2f LSB, expected %0d",
                                                     trim, offset_lsb, floor_code(offset_lsb)));
    monotonic = 1;
    for (int i = last + 1; i < cycle_codes.size(); i++)
      if (cycle_codes[i] > cycle_codes[i - 1])
        monotonic = 0;
    check(monotonic, $sformatf("codes %s went up while the offset fell", codes_text(cycle_codes)));
    end_case();

    // a reset in each half period of a background cycle, k = 38 at +5.30 LSB
    reset_in_cycle("reset in phase A of the k test", 5.3, 38, PERIOD_NS / 4, 1'b0, -7.6);
    reset_in_cycle("reset in phase B of the k test", 5.3, 38, PERIOD_NS * 3 / 4, 1'b0, 10.3);
    reset_in_cycle("reset in phase A of the k + 1 test", 5.3, 38, PERIOD_NS * 5 / 4, 1'b0, -20.4);
    reset_in_cycle("reset in phase B of the k + 1 test", 5.3, 38, PERIOD_NS * 7 / 4, 1'b1, 3.1);
    reset_in_cycle("reset in the half period after CAL falls", 5.3, 38, PERIOD_NS * 9 / 4, 1'b0, -0.6);
    reset_in_cycle("reset in phase A of the test at 111111", 40.0, 63, PERIOD_NS / 4, 1'b0, 12.6);
    reset_in_cycle("reset in phase B of the test at 111111", 40.0, 63, PERIOD_NS * 3 / 4, 1'b0, -12.6);
    reset_in_cycle("reset after CAL falls at 111111", 40.0, 63, PERIOD_NS * 5 / 4, 1'b1, 27.9);

    $display("cases = %0d", cases);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
