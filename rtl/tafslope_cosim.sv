// tafslope control with vector ports for d_cosim

module tafslope_cosim (
    input  logic [4:0]  din,
    output logic [13:0] dout
);

    tafslope_ctrl ctrl (
        .clk   (din[0]),
        .rst_n (din[1]),
        .start (din[2]),
        .pd    (din[3]),
        .trip  (din[4]),
        .init  (dout[0]),
        .samp  (dout[1]),
        .msb   (dout[2]),
        .arm   (dout[3]),
        .clrb  (dout[4]),
        .code  (dout[12:5]),
        .done  (dout[13])
    );

endmodule
