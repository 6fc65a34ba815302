// Port vectors of bukira_cal for ngspice's d_cosim, one in and one out.
`timescale 1ns / 1ps

module bukira_cal_cosim (
    input  logic [10:0] din,
    output logic [16:0] dout
);

  bukira_cal cal (
      .clk     (din[0]),
      .enable  (din[1]),
      .mode    (din[3:2]),
      .code_in (din[9:4]),
      .cmp     (din[10]),
      .code    (dout[5:0]),
      .done    (dout[6]),
      .rc_short(dout[7]),
      .src_p   (dout[8]),
      .snk_n   (dout[9]),
      .step_en (dout[10]),
      .det_en  (dout[11]),
      .az      (dout[12]),
      .sum     (dout[13]),
      .cmp_clk (dout[14]),
      .lo_en   (dout[15]),
      .mix_on  (dout[16])
  );

endmodule
