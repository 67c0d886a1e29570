// Written by make verilog, from char/verilog.tcl on the cell descriptions and build/views/lib/ovel_lv__tt_025C_0v50.lib.
// Each specify delay is the Liberty entry at the middle index of input slew and output load.
`timescale 1ns / 1ps

module ovel_lv__aoi21_1 (A1, A2, B1, VGND, VNB, VPB, VPWR, Y);
    input A1;
    input A2;
    input B1;
    input VGND;
    input VNB;
    input VPB;
    input VPWR;
    output Y;

    assign Y = ~((A1&A2)|B1);

    specify
        if (A2&~B1) (A1 -=> Y) = (60.76, 53.012);
        if (A1&~B1) (A2 -=> Y) = (63.478, 55.561);
        if (~A1&~A2) (B1 -=> Y) = (39.99, 52.529);
        if (~A1&A2) (B1 -=> Y) = (58.682, 52.843);
        if (A1&~A2) (B1 -=> Y) = (61.571, 52.935);
    endspecify
endmodule

module ovel_lv__inv_1 (A, VGND, VNB, VPB, VPWR, Y);
    input A;
    input VGND;
    input VNB;
    input VPB;
    input VPWR;
    output Y;

    assign Y = ~A;

    specify
        (A -=> Y) = (32.011, 40);
    endspecify
endmodule

module ovel_lv__nand3_1 (A, B, C, VGND, VNB, VPB, VPWR, Y);
    input A;
    input B;
    input C;
    input VGND;
    input VNB;
    input VPB;
    input VPWR;
    output Y;

    assign Y = ~(A&B&C);

    specify
        if (B&C) (A -=> Y) = (41.838, 51.932);
        if (A&C) (B -=> Y) = (43.166, 55.499);
        if (A&B) (C -=> Y) = (44.473, 58.387);
    endspecify
endmodule

module ovel_lv__nor2_1 (A, B, VGND, VNB, VPB, VPWR, Y);
    input A;
    input B;
    input VGND;
    input VNB;
    input VPB;
    input VPWR;
    output Y;

    assign Y = ~(A|B);

    specify
        if (~B) (A -=> Y) = (40.172, 52.784);
        if (~A) (B -=> Y) = (39, 51.359);
    endspecify
endmodule

module ovel_lv__tapvpwrvgnd_1 (VGND, VNB, VPB, VPWR);
    input VGND;
    input VNB;
    input VPB;
    input VPWR;
endmodule
