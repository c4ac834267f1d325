// Self-checking testbench of alcub_cal around the behavioural buffer and detector
`timescale 1ns / 1ps

module alcub_cal_tb;

  localparam real PERIOD_NS     = 500_000.0;
  localparam real FIRST_EDGE_NS = 50_000.0;
  // rising edges from the release of rst_n to the one that raises DONE
  localparam int  DONE_EDGES    = 9;
  localparam int  TIMEOUT_EDGES = 20;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  real        offset_lsb = 0.0;
  logic       det;
  logic [5:0] trim;
  logic       cal;
  logic       az;
  logic       phb;
  logic       det_en;
  logic       done;

  alcub_cal dut (
    .clk    (clk),
    .rst_n  (rst_n),
    .det    (det),
    .trim   (trim),
    .cal    (cal),
    .az     (az),
    .phb    (phb),
    .det_en (det_en),
    .done   (done)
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
  // Sampled every microsecond between edges, except the glitch monitor, which looks for two
  // changes of AZ or PHB in one time step.
  bit        checking = 0;
  bit        overlap_seen;
  bit        done_with_cal_seen;
  bit        active_after_done_seen;
  bit        code_moved_after_done_seen;
  bit        code_moved_in_b_seen;
  bit        phb_without_cal_seen;
  bit        unknown_seen;
  bit        glitch_seen;
  bit        short_phase_seen;
  bit        frozen_valid;
  logic [5:0] frozen_code;
  logic [5:0] phase_b_code;
  bit        in_phase_b;
  int        decisions;
  realtime   az_rise_ns = -1.0;
  realtime   az_fall_ns = -1.0;
  realtime   phb_rise_ns = -1.0;
  realtime   az_change_ns = -1.0;
  realtime   phb_change_ns = -1.0;

  task automatic clear_monitors();
    overlap_seen               = 0;
    done_with_cal_seen         = 0;
    active_after_done_seen     = 0;
    code_moved_after_done_seen = 0;
    code_moved_in_b_seen       = 0;
    phb_without_cal_seen       = 0;
    unknown_seen               = 0;
    glitch_seen                = 0;
    short_phase_seen           = 0;
    frozen_valid               = 0;
    in_phase_b                 = 0;
    decisions                  = 0;
  endtask

  initial begin
    #(610.0);
    forever begin
      if (checking) begin
        // Icarus 13 reads $isunknown of a concatenation as 1, so the bits are XOR-reduced.
        if ((^{trim, cal, az, phb, det_en, done}) === 1'bx)
          unknown_seen = 1;
        if (az === 1'b1 && phb === 1'b1)
          overlap_seen = 1;
        if (done === 1'b1 && cal !== 1'b0)
          done_with_cal_seen = 1;
        if (done === 1'b1 && (det_en !== 1'b0 || az !== 1'b0 || phb !== 1'b0))
          active_after_done_seen = 1;
        if (phb === 1'b1 && cal !== 1'b1)
          phb_without_cal_seen = 1;

        if (done === 1'b1) begin
          if (!frozen_valid) begin
            frozen_code  = trim;
            frozen_valid = 1;
          end else if (trim !== frozen_code) begin
            code_moved_after_done_seen = 1;
          end
        end

        if (phb === 1'b1) begin
          if (!in_phase_b) begin
            phase_b_code = trim;
            in_phase_b   = 1;
          end else if (trim !== phase_b_code) begin
            code_moved_in_b_seen = 1;
          end
        end else begin
          in_phase_b = 0;
        end
      end
      #(1000.0);
    end
  end

  always @(az) begin
    if (checking && az_change_ns == $realtime)
      glitch_seen = 1;
    az_change_ns = $realtime;
    if (az === 1'b1)
      az_rise_ns = $realtime;
    else if (az === 1'b0)
      az_fall_ns = $realtime;
  end

  always @(phb) begin
    if (checking && phb_change_ns == $realtime)
      glitch_seen = 1;
    phb_change_ns = $realtime;
    if (phb === 1'b1)
      phb_rise_ns = $realtime;
  end

  // Every phase B must follow a whole phase A that ended just before it. The checks wait
  // 1 ns so that AZ and PHB, which switch in the same time step, have both settled.
  always @(posedge phb) begin
    #(1.0);
    if (checking) begin
      decisions++;
      if (az_fall_ns < 0.0 || phb_rise_ns - az_fall_ns > 0.01 * PERIOD_NS
          || az_fall_ns - az_rise_ns < 0.4 * PERIOD_NS)
        short_phase_seen = 1;
    end
  end

  always @(negedge phb) begin
    #(1.0);
    if (checking && phb_rise_ns >= 0.0 && phb_change_ns - phb_rise_ns < 0.4 * PERIOD_NS)
      short_phase_seen = 1;
  end

  task automatic check_monitors();
    check(!unknown_seen, "an output unknown");
    check(!overlap_seen, "AZ and PHB high together");
    check(!glitch_seen, "zero-width pulse on AZ or PHB");
    check(!short_phase_seen, "phase A or B shorter than 40% of a period, or B not right after A");
    check(!phb_without_cal_seen, "PHB high with CAL low");
    check(!done_with_cal_seen, "DONE high with CAL high");
    check(!active_after_done_seen, "DETEN, AZ or PHB high after DONE");
    check(!code_moved_in_b_seen, "code changed during phase B");
    check(!code_moved_after_done_seen, "code changed after DONE");
  endtask

  task automatic check_reset_state(input string when);
    check(trim === 6'b100000 && cal === 1'b1 && done === 1'b0 && det_en === 1'b1 && phb === 1'b0,
          $sformatf("%s: trim %b cal %b done %b det_en %b phb %b, expected the reset state",
                    when, trim, cal, done, det_en, phb));
  endtask

  // Counts rising edges from the release until DONE, then checks the code.
  task automatic finish_search(input real offset, input int expected, input bit in_range);
    int edges;
    real residual;
    edges = 0;
    while (done !== 1'b1 && edges < TIMEOUT_EDGES) begin
      @(posedge clk);
      edges++;
      #(1.0);
    end
    check(done === 1'b1, $sformatf("DONE never rose within %0d edges", TIMEOUT_EDGES));
    check(edges == DONE_EDGES, $sformatf("DONE after %0d edges, expected %0d", edges, DONE_EDGES));
    check(decisions == 6, $sformatf("%0d decisions, expected 6", decisions));
    check(trim === expected[5:0], $sformatf("offset %.3f LSB ended on code %0d, expected %0d",
                                            offset, trim, expected));
    if (in_range) begin
      residual = offset - ($itor(trim) - 31.25);
      check(residual <= 0.5 && residual >= -0.5,
            $sformatf("residual %.3f LSB after trim", residual));
    end

    // stay a few periods to watch the frozen code and the parked detector
    repeat (3) @(posedge clk);
    #(PERIOD_NS / 4);
    check_monitors();
    checking = 0;
  endtask

  // Reset held across two rising edges and released in the low phase, as on the chip.
  task automatic search(input string name, input real offset, input int expected, input bit in_range);
    case_name = name;
    cases++;
    offset_lsb = offset;
    @(negedge clk);
    #(PERIOD_NS / 5);
    rst_n = 1'b0;
    #(1.0);
    check_reset_state("reset asserted");
    repeat (2) @(posedge clk);
    @(negedge clk);
    #(PERIOD_NS / 5);
    check_reset_state("before release");
    clear_monitors();
    checking = 1;
    rst_n = 1'b1;
    finish_search(offset, expected, in_range);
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

  real fractions[] = '{0.1, 1.37, 5.83, 12.6, 20.2, 27.9, 31.6};
  int  boundaries[] = '{1, 2, 16, 31, 32, 33, 48, 62, 63};

  initial begin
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
    case_name = "reset in phase B, released in the same phase";
    cases++;
    offset_lsb = 10.3;
    @(negedge clk);
    #(PERIOD_NS / 5);
    rst_n = 1'b0;
    repeat (2) @(posedge clk);
    @(negedge clk);
    #(PERIOD_NS / 5);
    clear_monitors();
    checking = 1;
    rst_n = 1'b1;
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

    // reset in phase A of bit 4, held across one edge
    case_name = "reset in phase A, held across an edge";
    cases++;
    offset_lsb = 3.1;
    @(negedge clk);
    #(PERIOD_NS / 5);
    rst_n = 1'b0;
    repeat (2) @(posedge clk);
    @(negedge clk);
    #(PERIOD_NS / 5);
    clear_monitors();
    checking = 1;
    rst_n = 1'b1;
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

    // released in phase A, a quarter period after an edge
    case_name = "released in phase A";
    cases++;
    offset_lsb = -0.6;
    @(negedge clk);
    rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #(PERIOD_NS / 4);
    clear_monitors();
    checking = 1;
    rst_n = 1'b1;
    finish_search(-0.6, 31, 1);

    $display("cases = %0d", cases);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
