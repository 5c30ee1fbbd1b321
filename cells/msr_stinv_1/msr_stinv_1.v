// msr_stinv_1: Schmitt-trigger inverter. Logically an inverter; the hysteresis
// (a few hundred mV of input noise margin) has no logic-level meaning.
`timescale 1ns/1ps
`celldefine
//*****************************************************************
//   technology       : SG13G2
//   module name      : msr_stinv_1
//   cell_description : Schmitt-trigger inverter
//*****************************************************************

module msr_stinv_1 (Y, A);

	output Y;
	input A;

	// Function
	not (Y, A);

	// Timing
	specify
		(A => Y) = (0.0, 0.0);
	endspecify

endmodule
`endcelldefine
