// msr_ldfrbp_1: live-slave retention D flip-flop, positive edge, async active-low RESET_B,
// active-low retain RETN. Master (IM) on VDD, transparent while CLK=0; slave (IQ) on VDDAO,
// clocked by CLK & RETN and reset by !RESET_B & RETN: with RETN=0 it ignores CLK, D and
// RESET_B. Q and Q_N are driven from VDD.
// With USE_POWER_PINS: VDD not on (VDD != 1 or VSS != 0) makes the master, Q and Q_N x; the
// slave keeps its value while VDDAO is on and RETN is 0, and Q shows it again once VDD is
// back (RETN high resumes normal operation); VDDAO off makes the slave x.
`timescale 1ns/1ps
`celldefine
//*****************************************************************
//   technology       : SG13G2
//   module name      : msr_ldfrbp_1
//   cell_description : live-slave retention D flip-flop, RESET_B, RETN
//*****************************************************************

module msr_ldfrbp_1 (Q, Q_N, CLK, D, RESET_B, RETN
`ifdef USE_POWER_PINS
	, VDD, VDDAO, VSS
`endif
	);

	output Q, Q_N;
	input CLK, D, RESET_B, RETN;

`ifdef USE_POWER_PINS
	inout VDD, VDDAO, VSS;
	wire vdd_on = (VDD === 1'b1) && (VSS === 1'b0);
	wire ao_on = (VDDAO === 1'b1) && (VSS === 1'b0);
`else
	wire vdd_on = 1'b1;
	wire ao_on = 1'b1;
`endif

	// Function
	reg im, iq;
	initial begin
		im = 1'bx;
		iq = 1'bx;
	end
	// master on VDD: transparent while CLK=0, reset by RESET_B
	always @(CLK or D or RESET_B or vdd_on)
		if (!vdd_on) im = 1'bx;
		else if (RESET_B === 1'b0) im = 1'b0;
		else if (CLK === 1'b0) im = (RESET_B === 1'b1) ? D : 1'bx;
		else if (CLK !== 1'b1) im = 1'bx;
	// slave on VDDAO: clock and reset gated by RETN (the gates sit on VDDAO)
	wire gclk = CLK & RETN;
	wire grst = !RESET_B & RETN;
	always @(posedge gclk or posedge grst or negedge ao_on)
		if (!ao_on) iq <= 1'bx;
		else if (grst === 1'b1) iq <= 1'b0;
		else if (grst !== 1'b0) iq <= 1'bx;
		else iq <= im;

	assign Q = vdd_on ? iq : 1'bx;
	assign Q_N = vdd_on ? !iq : 1'bx;

	// Timing
	specify
		(posedge CLK => (Q : D)) = (0.0, 0.0);
		(posedge CLK => (Q_N : D)) = (0.0, 0.0);
		(negedge RESET_B => (Q : 1'b0)) = (0.0, 0.0);
		(negedge RESET_B => (Q_N : 1'b1)) = (0.0, 0.0);
		$setuphold (posedge CLK, posedge D, 0.0, 0.0);
		$setuphold (posedge CLK, negedge D, 0.0, 0.0);
		$recrem (posedge RESET_B, posedge CLK, 0.0, 0.0);
		$setuphold (posedge CLK, negedge RETN, 0.0, 0.0);
	endspecify

endmodule
`endcelldefine
