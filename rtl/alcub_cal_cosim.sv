// d_cosim top of alcub_cal with one input and one output vector

module alcub_cal_cosim (
  input  logic [10:0] din,
  output logic [11:0] dout
);

  logic [5:0] trim;
  logic       cal;
  logic       az;
  logic       phb;
  logic       det_en;
  logic       done;
  logic       hold;

  // din = {clk, rst_n, det, bg_req, load, code[5:0]}
  alcub_cal core (
    .clk    (din[10]),
    .rst_n  (din[9]),
    .det    (din[8]),
    .bg_req (din[7]),
    .load   (din[6]),
    .code   (din[5:0]),
    .trim   (trim),
    .cal    (cal),
    .az     (az),
    .phb    (phb),
    .det_en (det_en),
    .done   (done),
    .hold   (hold)
  );

  // dout = {cal, az, phb, det_en, trim[5:0], done, hold}
  assign dout = {cal, az, phb, det_en, trim, done, hold};

endmodule
