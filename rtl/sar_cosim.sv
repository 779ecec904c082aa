`timescale 1ns / 1ps

// d_cosim maps its port list onto one packed vector each way, most significant bit first.
module sar_cosim (
    input  logic [3:0]  in_bits,
    output logic [29:0] out_bits
);

  logic       trk, az, svcm, si, sq, rvcm, cmp_clk, gate, boost, valid;
  logic [6:0] ofs;
  logic [3:1] rpos, rneg, track;
  logic [3:0] dout;

  sar_ctrl control (
      .clk    (in_bits[3]),
      .rst_n  (in_bits[2]),
      .sync   (in_bits[1]),
      .cmp    (in_bits[0]),
      .trk    (trk),
      .az     (az),
      .svcm   (svcm),
      .si     (si),
      .sq     (sq),
      .rvcm   (rvcm),
      .rpos   (rpos),
      .rneg   (rneg),
      .track  (track),
      .cmp_clk(cmp_clk),
      .ofs    (ofs),
      .gate   (gate),
      .boost  (boost),
      .dout   (dout),
      .valid  (valid)
  );

  assign out_bits = {trk, az, svcm, si, sq, rvcm, rpos[1], rneg[1], rpos[2], rneg[2], rpos[3], rneg[3],
                     track[1], track[2], track[3], cmp_clk, gate, boost, ofs, dout, valid};

endmodule
