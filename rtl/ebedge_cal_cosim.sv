`timescale 1ns / 1ps

module ebedge_cal_cosim (
    input  logic [ 5:0] din,
    output logic [15:0] dout
);

  ebedge_cal cal (
      .clk       (din[5]),
      .rst_n     (din[4]),
      .recal     (din[3]),
      .host_clear(din[2]),
      .flag_n    (din[1]),
      .flag_p    (din[0]),
      .code_n    (dout[15:11]),
      .code_p    (dout[10:6]),
      .clr_n     (dout[5]),
      .clr_p     (dout[4]),
      .alert_n   (dout[3]),
      .alert_p   (dout[2]),
      .busy      (dout[1]),
      .fail      (dout[0])
  );

endmodule
