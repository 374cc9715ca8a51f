// sky130_iw_sc_hd: behavioural models of the standard cells.
// Written by itemweave.views.verilog from the @function / @seq header lines
// of cells/*.sp; do not edit.  Timing is in the Liberty; specify delays here
// are placeholders.  Define USE_POWER_PINS for the supply ports.

`ifndef SKY130_IW_SC_HD_V
`define SKY130_IW_SC_HD_V

`timescale 1ns / 1ps
`default_nettype none
// sky130_iw_sc_hd__aoi21_1
//   Y = !((A1 & A2) | B1)
`celldefine
module sky130_iw_sc_hd__aoi21_1 (
    output Y,
    input  A1,
    input  A2,
    input  B1
`ifdef USE_POWER_PINS
   ,input  VPWR
   ,input  VGND
   ,input  VPB
   ,input  VNB
`endif
);
`ifndef USE_POWER_PINS
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
    assign Y = pwrgood ? (~((A1 & A2) | B1)) : 1'bx;

    specify
        (A1 => Y) = (0:0:0, 0:0:0);  // negative unate
        (A2 => Y) = (0:0:0, 0:0:0);  // negative unate
        (B1 => Y) = (0:0:0, 0:0:0);  // negative unate
    endspecify
endmodule
`endcelldefine

// sky130_iw_sc_hd__buf_1
//   X = A
`celldefine
module sky130_iw_sc_hd__buf_1 (
    output X,
    input  A
`ifdef USE_POWER_PINS
   ,input  VPWR
   ,input  VGND
   ,input  VPB
   ,input  VNB
`endif
);
`ifndef USE_POWER_PINS
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
    assign X = pwrgood ? (A) : 1'bx;

    specify
        (A => X) = (0:0:0, 0:0:0);  // positive unate
    endspecify
endmodule
`endcelldefine

// sky130_iw_sc_hd__detsff_1
//   dual-edge D flip-flop, captures on both edges of CLK
//   @seq dff_dual D=D clk=CLK Q=Q
`celldefine
module sky130_iw_sc_hd__detsff_1 (
    output Q,
    input  D,
    input  CLK
`ifdef USE_POWER_PINS
   ,input  VPWR
   ,input  VGND
   ,input  VPB
   ,input  VNB
`endif
);
`ifndef USE_POWER_PINS
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
    reg notifier;
    reg state;

    always @(posedge CLK or negedge CLK)
        state <= D;
    always @(notifier)
        state <= 1'bx;
    assign Q = pwrgood ? state : 1'bx;

    specify
        (posedge CLK => (Q +: D)) = (0:0:0, 0:0:0);
        (negedge CLK => (Q +: D)) = (0:0:0, 0:0:0);
        $setuphold(posedge CLK, posedge D, 0:0:0, 0:0:0, notifier);
        $setuphold(posedge CLK, negedge D, 0:0:0, 0:0:0, notifier);
        $setuphold(negedge CLK, posedge D, 0:0:0, 0:0:0, notifier);
        $setuphold(negedge CLK, negedge D, 0:0:0, 0:0:0, notifier);
        $width(posedge CLK, 0:0:0, 0, notifier);
        $width(negedge CLK, 0:0:0, 0, notifier);
    endspecify
endmodule
`endcelldefine

// sky130_iw_sc_hd__detsff_2
//   dual-edge D flip-flop, captures on both edges of CLK
//   @seq dff_dual D=D clk=CLK Q=Q
`celldefine
module sky130_iw_sc_hd__detsff_2 (
    output Q,
    input  D,
    input  CLK
`ifdef USE_POWER_PINS
   ,input  VPWR
   ,input  VGND
   ,input  VPB
   ,input  VNB
`endif
);
`ifndef USE_POWER_PINS
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
    reg notifier;
    reg state;

    always @(posedge CLK or negedge CLK)
        state <= D;
    always @(notifier)
        state <= 1'bx;
    assign Q = pwrgood ? state : 1'bx;

    specify
        (posedge CLK => (Q +: D)) = (0:0:0, 0:0:0);
        (negedge CLK => (Q +: D)) = (0:0:0, 0:0:0);
        $setuphold(posedge CLK, posedge D, 0:0:0, 0:0:0, notifier);
        $setuphold(posedge CLK, negedge D, 0:0:0, 0:0:0, notifier);
        $setuphold(negedge CLK, posedge D, 0:0:0, 0:0:0, notifier);
        $setuphold(negedge CLK, negedge D, 0:0:0, 0:0:0, notifier);
        $width(posedge CLK, 0:0:0, 0, notifier);
        $width(negedge CLK, 0:0:0, 0, notifier);
    endspecify
endmodule
`endcelldefine

// sky130_iw_sc_hd__dlxtp_1
//   D latch, transparent while GATE=1
//   @seq latch D=D enable=GATE Q=Q
`celldefine
module sky130_iw_sc_hd__dlxtp_1 (
    output Q,
    input  D,
    input  GATE
`ifdef USE_POWER_PINS
   ,input  VPWR
   ,input  VGND
   ,input  VPB
   ,input  VNB
`endif
);
`ifndef USE_POWER_PINS
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
    reg notifier;
    reg state;

    always @(GATE or D)
        if (GATE === 1'b1)
            state <= D;
        else if (GATE !== 1'b0 && state !== D)
            state <= 1'bx;
    always @(notifier)
        state <= 1'bx;
    assign Q = pwrgood ? state : 1'bx;

    specify
        (D => Q) = (0:0:0, 0:0:0);  // positive unate
        (posedge GATE => (Q +: D)) = (0:0:0, 0:0:0);
        $width(posedge GATE, 0:0:0, 0, notifier);
        $setuphold(negedge GATE, posedge D, 0:0:0, 0:0:0, notifier);
        $setuphold(negedge GATE, negedge D, 0:0:0, 0:0:0, notifier);
    endspecify
endmodule
`endcelldefine

// sky130_iw_sc_hd__inv_1
//   Y = !A
`celldefine
module sky130_iw_sc_hd__inv_1 (
    output Y,
    input  A
`ifdef USE_POWER_PINS
   ,input  VPWR
   ,input  VGND
   ,input  VPB
   ,input  VNB
`endif
);
`ifndef USE_POWER_PINS
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
    assign Y = pwrgood ? (~A) : 1'bx;

    specify
        (A => Y) = (0:0:0, 0:0:0);  // negative unate
    endspecify
endmodule
`endcelldefine

// sky130_iw_sc_hd__inv_2
//   Y = !A
`celldefine
module sky130_iw_sc_hd__inv_2 (
    output Y,
    input  A
`ifdef USE_POWER_PINS
   ,input  VPWR
   ,input  VGND
   ,input  VPB
   ,input  VNB
`endif
);
`ifndef USE_POWER_PINS
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
    assign Y = pwrgood ? (~A) : 1'bx;

    specify
        (A => Y) = (0:0:0, 0:0:0);  // negative unate
    endspecify
endmodule
`endcelldefine

// sky130_iw_sc_hd__inv_4
//   Y = !A
`celldefine
module sky130_iw_sc_hd__inv_4 (
    output Y,
    input  A
`ifdef USE_POWER_PINS
   ,input  VPWR
   ,input  VGND
   ,input  VPB
   ,input  VNB
`endif
);
`ifndef USE_POWER_PINS
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
    assign Y = pwrgood ? (~A) : 1'bx;

    specify
        (A => Y) = (0:0:0, 0:0:0);  // negative unate
    endspecify
endmodule
`endcelldefine

// sky130_iw_sc_hd__mux2i_1
//   Y = !((!S & A0) | (S & A1))
`celldefine
module sky130_iw_sc_hd__mux2i_1 (
    output Y,
    input  A0,
    input  A1,
    input  S
`ifdef USE_POWER_PINS
   ,input  VPWR
   ,input  VGND
   ,input  VPB
   ,input  VNB
`endif
);
`ifndef USE_POWER_PINS
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
    assign Y = pwrgood ? (~((~S & A0) | (S & A1))) : 1'bx;

    specify
        (A0 => Y) = (0:0:0, 0:0:0);  // negative unate
        (A1 => Y) = (0:0:0, 0:0:0);  // negative unate
        (S => Y) = (0:0:0, 0:0:0);  // non-unate
    endspecify
endmodule
`endcelldefine

// sky130_iw_sc_hd__nand2_1
//   Y = !(A & B)
`celldefine
module sky130_iw_sc_hd__nand2_1 (
    output Y,
    input  A,
    input  B
`ifdef USE_POWER_PINS
   ,input  VPWR
   ,input  VGND
   ,input  VPB
   ,input  VNB
`endif
);
`ifndef USE_POWER_PINS
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
    assign Y = pwrgood ? (~(A & B)) : 1'bx;

    specify
        (A => Y) = (0:0:0, 0:0:0);  // negative unate
        (B => Y) = (0:0:0, 0:0:0);  // negative unate
    endspecify
endmodule
`endcelldefine

// sky130_iw_sc_hd__nand3_1
//   Y = !(A & B & C)
`celldefine
module sky130_iw_sc_hd__nand3_1 (
    output Y,
    input  A,
    input  B,
    input  C
`ifdef USE_POWER_PINS
   ,input  VPWR
   ,input  VGND
   ,input  VPB
   ,input  VNB
`endif
);
`ifndef USE_POWER_PINS
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
    assign Y = pwrgood ? (~(A & B & C)) : 1'bx;

    specify
        (A => Y) = (0:0:0, 0:0:0);  // negative unate
        (B => Y) = (0:0:0, 0:0:0);  // negative unate
        (C => Y) = (0:0:0, 0:0:0);  // negative unate
    endspecify
endmodule
`endcelldefine

// sky130_iw_sc_hd__nor2_1
//   Y = !(A | B)
`celldefine
module sky130_iw_sc_hd__nor2_1 (
    output Y,
    input  A,
    input  B
`ifdef USE_POWER_PINS
   ,input  VPWR
   ,input  VGND
   ,input  VPB
   ,input  VNB
`endif
);
`ifndef USE_POWER_PINS
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
    assign Y = pwrgood ? (~(A | B)) : 1'bx;

    specify
        (A => Y) = (0:0:0, 0:0:0);  // negative unate
        (B => Y) = (0:0:0, 0:0:0);  // negative unate
    endspecify
endmodule
`endcelldefine

// sky130_iw_sc_hd__sdetsff_1
//   dual-edge D flip-flop, captures on both edges of CLK
//   @seq dff_dual D=D clk=CLK Q=Q
`celldefine
module sky130_iw_sc_hd__sdetsff_1 (
    output Q,
    input  D,
    input  CLK
`ifdef USE_POWER_PINS
   ,input  VPWR
   ,input  VGND
   ,input  VPB
   ,input  VNB
`endif
);
`ifndef USE_POWER_PINS
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
    reg notifier;
    reg state;

    always @(posedge CLK or negedge CLK)
        state <= D;
    always @(notifier)
        state <= 1'bx;
    assign Q = pwrgood ? state : 1'bx;

    specify
        (posedge CLK => (Q +: D)) = (0:0:0, 0:0:0);
        (negedge CLK => (Q +: D)) = (0:0:0, 0:0:0);
        $setuphold(posedge CLK, posedge D, 0:0:0, 0:0:0, notifier);
        $setuphold(posedge CLK, negedge D, 0:0:0, 0:0:0, notifier);
        $setuphold(negedge CLK, posedge D, 0:0:0, 0:0:0, notifier);
        $setuphold(negedge CLK, negedge D, 0:0:0, 0:0:0, notifier);
        $width(posedge CLK, 0:0:0, 0, notifier);
        $width(negedge CLK, 0:0:0, 0, notifier);
    endspecify
endmodule
`endcelldefine

// sky130_iw_sc_hd__sdetsff_2
//   dual-edge D flip-flop, captures on both edges of CLK
//   @seq dff_dual D=D clk=CLK Q=Q
`celldefine
module sky130_iw_sc_hd__sdetsff_2 (
    output Q,
    input  D,
    input  CLK
`ifdef USE_POWER_PINS
   ,input  VPWR
   ,input  VGND
   ,input  VPB
   ,input  VNB
`endif
);
`ifndef USE_POWER_PINS
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
    reg notifier;
    reg state;

    always @(posedge CLK or negedge CLK)
        state <= D;
    always @(notifier)
        state <= 1'bx;
    assign Q = pwrgood ? state : 1'bx;

    specify
        (posedge CLK => (Q +: D)) = (0:0:0, 0:0:0);
        (negedge CLK => (Q +: D)) = (0:0:0, 0:0:0);
        $setuphold(posedge CLK, posedge D, 0:0:0, 0:0:0, notifier);
        $setuphold(posedge CLK, negedge D, 0:0:0, 0:0:0, notifier);
        $setuphold(negedge CLK, posedge D, 0:0:0, 0:0:0, notifier);
        $setuphold(negedge CLK, negedge D, 0:0:0, 0:0:0, notifier);
        $width(posedge CLK, 0:0:0, 0, notifier);
        $width(negedge CLK, 0:0:0, 0, notifier);
    endspecify
endmodule
`endcelldefine

// sky130_iw_sc_hd__stdetff_1
//   dual-edge D flip-flop, captures on both edges of CLK
//   @seq dff_dual D=D clk=CLK Q=Q
`celldefine
module sky130_iw_sc_hd__stdetff_1 (
    output Q,
    input  D,
    input  CLK
`ifdef USE_POWER_PINS
   ,input  VPWR
   ,input  VGND
   ,input  VPB
   ,input  VNB
`endif
);
`ifndef USE_POWER_PINS
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
    reg notifier;
    reg state;

    always @(posedge CLK or negedge CLK)
        state <= D;
    always @(notifier)
        state <= 1'bx;
    assign Q = pwrgood ? state : 1'bx;

    specify
        (posedge CLK => (Q +: D)) = (0:0:0, 0:0:0);
        (negedge CLK => (Q +: D)) = (0:0:0, 0:0:0);
        $setuphold(posedge CLK, posedge D, 0:0:0, 0:0:0, notifier);
        $setuphold(posedge CLK, negedge D, 0:0:0, 0:0:0, notifier);
        $setuphold(negedge CLK, posedge D, 0:0:0, 0:0:0, notifier);
        $setuphold(negedge CLK, negedge D, 0:0:0, 0:0:0, notifier);
        $width(posedge CLK, 0:0:0, 0, notifier);
        $width(negedge CLK, 0:0:0, 0, notifier);
    endspecify
endmodule
`endcelldefine

// sky130_iw_sc_hd__stdetff_2
//   dual-edge D flip-flop, captures on both edges of CLK
//   @seq dff_dual D=D clk=CLK Q=Q
`celldefine
module sky130_iw_sc_hd__stdetff_2 (
    output Q,
    input  D,
    input  CLK
`ifdef USE_POWER_PINS
   ,input  VPWR
   ,input  VGND
   ,input  VPB
   ,input  VNB
`endif
);
`ifndef USE_POWER_PINS
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
    reg notifier;
    reg state;

    always @(posedge CLK or negedge CLK)
        state <= D;
    always @(notifier)
        state <= 1'bx;
    assign Q = pwrgood ? state : 1'bx;

    specify
        (posedge CLK => (Q +: D)) = (0:0:0, 0:0:0);
        (negedge CLK => (Q +: D)) = (0:0:0, 0:0:0);
        $setuphold(posedge CLK, posedge D, 0:0:0, 0:0:0, notifier);
        $setuphold(posedge CLK, negedge D, 0:0:0, 0:0:0, notifier);
        $setuphold(negedge CLK, posedge D, 0:0:0, 0:0:0, notifier);
        $setuphold(negedge CLK, negedge D, 0:0:0, 0:0:0, notifier);
        $width(posedge CLK, 0:0:0, 0, notifier);
        $width(negedge CLK, 0:0:0, 0, notifier);
    endspecify
endmodule
`endcelldefine

// sky130_iw_sc_hd__tdetff_1
//   dual-edge D flip-flop, captures on both edges of CLK
//   @seq dff_dual D=D clk=CLK Q=Q
`celldefine
module sky130_iw_sc_hd__tdetff_1 (
    output Q,
    input  D,
    input  CLK
`ifdef USE_POWER_PINS
   ,input  VPWR
   ,input  VGND
   ,input  VPB
   ,input  VNB
`endif
);
`ifndef USE_POWER_PINS
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
    reg notifier;
    reg state;

    always @(posedge CLK or negedge CLK)
        state <= D;
    always @(notifier)
        state <= 1'bx;
    assign Q = pwrgood ? state : 1'bx;

    specify
        (posedge CLK => (Q +: D)) = (0:0:0, 0:0:0);
        (negedge CLK => (Q +: D)) = (0:0:0, 0:0:0);
        $setuphold(posedge CLK, posedge D, 0:0:0, 0:0:0, notifier);
        $setuphold(posedge CLK, negedge D, 0:0:0, 0:0:0, notifier);
        $setuphold(negedge CLK, posedge D, 0:0:0, 0:0:0, notifier);
        $setuphold(negedge CLK, negedge D, 0:0:0, 0:0:0, notifier);
        $width(posedge CLK, 0:0:0, 0, notifier);
        $width(negedge CLK, 0:0:0, 0, notifier);
    endspecify
endmodule
`endcelldefine

// sky130_iw_sc_hd__tdetff_2
//   dual-edge D flip-flop, captures on both edges of CLK
//   @seq dff_dual D=D clk=CLK Q=Q
`celldefine
module sky130_iw_sc_hd__tdetff_2 (
    output Q,
    input  D,
    input  CLK
`ifdef USE_POWER_PINS
   ,input  VPWR
   ,input  VGND
   ,input  VPB
   ,input  VNB
`endif
);
`ifndef USE_POWER_PINS
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
    reg notifier;
    reg state;

    always @(posedge CLK or negedge CLK)
        state <= D;
    always @(notifier)
        state <= 1'bx;
    assign Q = pwrgood ? state : 1'bx;

    specify
        (posedge CLK => (Q +: D)) = (0:0:0, 0:0:0);
        (negedge CLK => (Q +: D)) = (0:0:0, 0:0:0);
        $setuphold(posedge CLK, posedge D, 0:0:0, 0:0:0, notifier);
        $setuphold(posedge CLK, negedge D, 0:0:0, 0:0:0, notifier);
        $setuphold(negedge CLK, posedge D, 0:0:0, 0:0:0, notifier);
        $setuphold(negedge CLK, negedge D, 0:0:0, 0:0:0, notifier);
        $width(posedge CLK, 0:0:0, 0, notifier);
        $width(negedge CLK, 0:0:0, 0, notifier);
    endspecify
endmodule
`endcelldefine

`default_nettype wire
`endif  // SKY130_IW_SC_HD_V
