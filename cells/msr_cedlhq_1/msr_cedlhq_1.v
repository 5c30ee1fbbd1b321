// msr_cedlhq_1: hardened retention D-latch (C-element ring), transparent while GATE & RETN.
// Q = D while GATE=1 and RETN=1; Q holds while GATE=0 or RETN=0. RETN=0 (active-low retain) forces hold
// whatever GATE is (0, 1, x or z from a powered-down driver): GATE is gated by RETN on VDDAO.
// The whole latch is on VDDAO: with USE_POWER_PINS it keeps its state while VDDAO is 1 and VSS 0, whatever
// VDD does; Q is x while VDDAO is not 1 (or VSS not 0) and stays x after VDDAO returns until the latch is
// written again (the stored charge is lost with the supply). RETN is a retention pin: no timing path
// (Liberty retention_pin; msr.char.model).

// Latch as a sequential UDP on the gated enable G = GATE & RETN. Rows with G = x still give a known Q
// when D equals the held value.
primitive msr_cedlhq_1_udp (Q, D, G, PG);
	output Q;
	input D, G, PG;
	reg Q;
	table
	//	D G PG : Q : Q+
		? ? 0  : ? : x;
		? ? x  : ? : x;
		0 1 1  : ? : 0;
		1 1 1  : ? : 1;
		? 0 1  : ? : -;
		0 x 1  : 0 : 0;
		1 x 1  : 1 : 1;
	endtable
endprimitive

`timescale 1ns/1ps
`celldefine
//*****************************************************************
//   technology       : SG13G2
//   module name      : msr_cedlhq_1
//   cell_description : hardened retention D-latch (C-element ring), transparent while GATE & RETN
//*****************************************************************

module msr_cedlhq_1 (Q, D, GATE, RETN
`ifdef USE_POWER_PINS
	, VDD, VDDAO, VSS
`endif
	);

	output Q;
	input D, GATE, RETN;
`ifdef USE_POWER_PINS
	inout VDD, VDDAO, VSS;
	wire pwr_ok = (VDDAO === 1'b1) && (VSS === 1'b0);
`else
	wire pwr_ok = 1'b1;
`endif

	// Function
	wire g;
	and (g, GATE, RETN);
	msr_cedlhq_1_udp u0 (Q, D, g, pwr_ok);

	// Timing
	specify
		(D => Q) = (0.0, 0.0);
		(posedge GATE => (Q : D)) = (0.0, 0.0);
		$setuphold (negedge GATE, posedge D, 0.0, 0.0);
		$setuphold (negedge GATE, negedge D, 0.0, 0.0);
	endspecify

endmodule
`endcelldefine
