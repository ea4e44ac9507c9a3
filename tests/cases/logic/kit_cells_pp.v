`timescale 1ns / 1ps
`default_nettype none

primitive sky130_fd_sc_hd__udp_test$P (Y, A);
    output Y;
    input A;
    table
      0 : 0;
      1 : 1;
    endtable
endprimitive

`celldefine
module sky130_fd_sc_hd__buf_8 (
    X,
    A
);
    output X;
    input  A;
    wire buf0_out_X;
    sky130_fd_sc_hd__udp_test$P u0 (buf0_out_X, A);
    buf buf1 (X, buf0_out_X);
specify
(A +=> X) = (0:0:0,0:0:0);
endspecify
endmodule
`endcelldefine

`celldefine
module sky130_fd_sc_hd__a21boi_1 (
    Y, A1, A2, B1_N
);
    output Y;
    input  A1, A2, B1_N;
    wire b, and0_out, nor0_out_Y;
    not not0 (b, B1_N);
    and and0 (and0_out, A1, A2);
    nor nor0 (nor0_out_Y, b, and0_out);
    buf buf0 (Y, nor0_out_Y);
specify
(A1 -=> Y) = (0:0:0,0:0:0);
(A2 -=> Y) = (0:0:0,0:0:0);
if ((!A1&!A2)) (B1_N +=> Y) = (0:0:0,0:0:0);
if ((!A1&A2)) (B1_N +=> Y) = (0:0:0,0:0:0);
if ((A1&!A2)) (B1_N +=> Y) = (0:0:0,0:0:0);
endspecify
endmodule
`endcelldefine

`celldefine
module sky130_fd_sc_hd__lpflow_bleeder_1 (
    SHORT
);
    input SHORT;
specify
(SHORT => VPWR) = (0:0:0,0:0:0,0:0:0,0:0:0,0:0:0,0:0:0);
endspecify
endmodule
`endcelldefine
