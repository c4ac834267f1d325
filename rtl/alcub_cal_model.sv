// Behavioural buffer, trim DAC and detector around alcub_cal, for the testbenches
`timescale 1ns / 1ps

module alcub_cal_model #(
  parameter real TICK_NS   = 1000.0,
  parameter real DECIDE_NS = 10000.0
) (
  input  real        offset_lsb,
  input  logic [5:0] trim,
  input  logic       cal,
  input  logic       az,
  input  logic       phb,
  input  logic       det_en,
  output logic       det
);

  real integral;
  real age_ns;

  // The half cell sits on TB while CAL and on TA after, so the search compares
  // half a step below the trim that buffer mode applies.
  function automatic real residual_lsb();
    return offset_lsb - ($itor(trim) - (cal ? 31.75 : 31.25));
  endfunction

  // Time-stepped so that the output changes between clock edges, never on one. The
  // detector output is unknown while it zeroes or before the open-loop output has moved far
  // enough, and low while DETEN parks it.
  initial begin
    integral = 0.0;
    age_ns   = 0.0;
    det      = 1'bx;
    #(TICK_NS * 0.37);
    forever begin
      if (det_en !== 1'b1) begin
        integral = 0.0;
        age_ns   = 0.0;
        det      = (det_en === 1'b0) ? 1'b0 : 1'bx;
      end else if (phb === 1'b1 && az === 1'b0 && cal === 1'b1) begin
        integral += residual_lsb() * TICK_NS;
        age_ns   += TICK_NS;
        det = (age_ns >= DECIDE_NS) ? (integral > 0.0) : 1'bx;
      end else begin
        integral = 0.0;
        age_ns   = 0.0;
        det      = 1'bx;
      end
      #(TICK_NS);
    end
  end

endmodule
