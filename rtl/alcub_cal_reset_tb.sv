// Reset test of alcub_cal in four-state simulation: no output may be x or z after reset
`timescale 1ns / 1ps

module alcub_cal_reset_tb;

  localparam real PERIOD_NS     = 500_000.0;
  localparam real FIRST_EDGE_NS = 50_000.0;
  localparam int  RUN_PERIODS   = 16;

  // Without +edge, rst_n is low from time zero and no simulator sees a falling edge on it,
  // so the reset acts only at the first rising clock edge, as in d_cosim.
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  real        offset_lsb = 0.3;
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

  initial begin
    #(FIRST_EDGE_NS);
    forever begin
      clk = 1'b1;
      #(PERIOD_NS / 2);
      clk = 1'b0;
      #(PERIOD_NS / 2);
    end
  end

  // output bits in the order of the report
  localparam int OUTPUTS = 12;
  string names[OUTPUTS] = '{"trim[5]", "trim[4]", "trim[3]", "trim[2]", "trim[1]", "trim[0]",
                            "cal", "az", "phb", "det_en", "done", "hold"};
  bit    unknown[OUTPUTS];
  bit    checking = 0;

  task automatic sample();
    logic [OUTPUTS-1:0] outputs;
    outputs = {trim, cal, az, phb, det_en, done, hold};
    for (int i = 0; i < OUTPUTS; i++) begin
      if (outputs[OUTPUTS-1-i] !== 1'b0 && outputs[OUTPUTS-1-i] !== 1'b1 && !unknown[i]) begin
        unknown[i] = 1;
        $display("unknown: %s is %b at %.3f us", names[i], outputs[OUTPUTS-1-i], $realtime / 1000.0);
      end
    end
  endtask

  // every microsecond, and 1 ps after any output moves
  initial begin
    forever begin
      #(1000.0);
      if (checking)
        sample();
    end
  end

  always @(trim, cal, az, phb, det_en, done, hold) begin
    #(0.001);
    if (checking)
      sample();
  end

  real release_ns;
  int  count;
  int  stored;

  // The other inputs sit at defined levels from time zero. With +bg_req, BG_REQ is high and
  // background cycles follow DONE, and +load=N loads code N.
  initial begin
    if (!$value$plusargs("release_us=%f", release_ns)) begin
      $display("error: no +release_us");
      $finish;
    end
    release_ns = release_ns * 1000.0;
    if ($value$plusargs("load=%d", stored)) begin
      if (stored < 0 || stored > 63) begin
        $display("error: +load=%0d is not a 6-bit code", stored);
        $finish;
      end
      load = 1'b1;
      code = stored[5:0];
    end
    bg_req = $test$plusargs("bg_req") ? 1'b1 : 1'b0;

    if ($test$plusargs("edge")) begin
      rst_n = 1'b1;
      #(1.0);
      rst_n = 1'b0;
      #(1.0);
    end else begin
      @(posedge clk);
      #(1.0);
    end
    checking = 1;

    if (release_ns < $realtime) begin
      $display("error: release at %.3f us comes before the reset acts", release_ns / 1000.0);
      $finish;
    end
    #(release_ns - $realtime);
    rst_n = 1'b1;
    #(RUN_PERIODS * PERIOD_NS);

    count = 0;
    foreach (unknown[i])
      count += unknown[i];
    $display("unknown_outputs = %0d", count);
    $finish;
  end

endmodule
