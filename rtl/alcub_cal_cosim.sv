// d_cosim top of alcub_cal with one input and one output vector

module alcub_cal_cosim (
  input  logic [2:0]  din,
  output logic [10:0] dout
);

  logic [5:0] trim;
  logic       cal;
  logic       az;
  logic       phb;
  logic       det_en;
  logic       done;

  // din = {clk, rst_n, det}
  alcub_cal core (
    .clk    (din[2]),
    .rst_n  (din[1]),
    .det    (din[0]),
    .trim   (trim),
    .cal    (cal),
    .az     (az),
    .phb    (phb),
    .det_en (det_en),
    .done   (done)
  );

  // dout = {cal, az, phb, det_en, trim[5:0], done}
  assign dout = {cal, az, phb, det_en, trim, done};

endmodule
