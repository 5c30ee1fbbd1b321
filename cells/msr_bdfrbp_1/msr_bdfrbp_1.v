// msr_bdfrbp_1: balloon retention D flip-flop, positive edge, async active-low RESET_B.
// Master and slave (IQ) on VDD; the balloon latch (IB) on VDDAO follows IQ while SAVE=1 and
// holds while SAVE=0; RESTORE=1 with RESET_B=1 copies IB into IQ (use it with CLK low);
// RESET_B=0 wins over RESTORE (the restore driver is enabled by RESTORE & RESET_B).
// With USE_POWER_PINS: VDD not on (VDD != 1 or VSS != 0) makes IQ, Q and Q_N x; the balloon
// keeps its value while VDDAO is on and becomes x when VDDAO goes off; RESTORE after VDD is
// back brings the value back.
`timescale 1ns/1ps
`celldefine
//*****************************************************************
//   technology       : SG13G2
//   module name      : msr_bdfrbp_1
//   cell_description : balloon retention D flip-flop, RESET_B, SAVE, RESTORE
//*****************************************************************

module msr_bdfrbp_1 (Q, Q_N, CLK, D, RESET_B, RESTORE, SAVE
`ifdef USE_POWER_PINS
	, VDD, VDDAO, VSS
`endif
	);

	output Q, Q_N;
	input CLK, D, RESET_B, RESTORE, SAVE;

`ifdef USE_POWER_PINS
	inout VDD, VDDAO, VSS;
	wire vdd_on = (VDD === 1'b1) && (VSS === 1'b0);
	wire ao_on = (VDDAO === 1'b1) && (VSS === 1'b0);
`else
	wire vdd_on = 1'b1;
	wire ao_on = 1'b1;
`endif

	// Function
	reg iq, ib;
	initial begin
		iq = 1'bx;
		ib = 1'bx;
	end
	// master and slave: the clock edge, the reset, and the loss of VDD
	always @(posedge CLK or negedge RESET_B or negedge vdd_on)
		if (!vdd_on) iq <= 1'bx;
		else if (RESET_B === 1'b0) iq <= 1'b0;
		else if (RESET_B !== 1'b1) iq <= 1'bx;
		else if (RESTORE !== 1'b0) iq <= 1'bx;   // restore is for CLK low: a clock edge during it races the restore driver
		else iq <= D;
	// VDD back: the slave comes up unknown unless the reset holds it
	always @(posedge vdd_on)
		iq <= (RESET_B === 1'b0) ? 1'b0 : 1'bx;
	// restore: level-sensitive, only with VDD on and RESET_B high
	always @(RESTORE or RESET_B or ib or vdd_on or CLK)
		if (vdd_on && RESET_B === 1'b1 && RESTORE === 1'b1) iq = (CLK === 1'b0) ? ib : 1'bx;   // CLK high: the open slave fights the restore driver
		else if (vdd_on && RESET_B === 1'b1 && RESTORE !== 1'b0) iq = 1'bx;
	// balloon: transparent while SAVE, lost with VDDAO
	always @(SAVE or iq or ao_on)
		if (!ao_on) ib = 1'bx;
		else if (SAVE === 1'b1) ib = iq;
		else if (SAVE !== 1'b0 && ib !== iq) ib = 1'bx;

	assign Q = vdd_on ? iq : 1'bx;
	assign Q_N = vdd_on ? !iq : 1'bx;

	// Timing
	specify
		(posedge CLK => (Q : D)) = (0.0, 0.0);
		(posedge CLK => (Q_N : D)) = (0.0, 0.0);
		(negedge RESET_B => (Q : 1'b0)) = (0.0, 0.0);
		(negedge RESET_B => (Q_N : 1'b1)) = (0.0, 0.0);
		(posedge RESTORE => (Q : 1'bx)) = (0.0, 0.0);
		(posedge RESTORE => (Q_N : 1'bx)) = (0.0, 0.0);
		$setuphold (posedge CLK, posedge D, 0.0, 0.0);
		$setuphold (posedge CLK, negedge D, 0.0, 0.0);
		$recrem (posedge RESET_B, posedge CLK, 0.0, 0.0);
		$recovery (negedge RESTORE, posedge CLK, 0.0);
		$setuphold (posedge CLK, negedge SAVE, 0.0, 0.0);
	endspecify

endmodule
`endcelldefine
