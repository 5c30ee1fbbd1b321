// msr_cel2_1: 2-input C-element with inverting output.
// Y = !A when A == B; Y holds its last value while A != B (dynamic hold in silicon).

// Hold state as a sequential UDP. Rows with one input x still give a known Y when
// both possible values of that input agree with the held value.
primitive msr_cel2_1_udp (Y, A, B);
	output Y;
	input A, B;
	reg Y;
	table
	//	A B : Y : Y+
		0 0 : ? : 1;
		1 1 : ? : 0;
		0 1 : ? : -;
		1 0 : ? : -;
		x 0 : 1 : 1;
		0 x : 1 : 1;
		x 1 : 0 : 0;
		1 x : 0 : 0;
	endtable
endprimitive

`timescale 1ns/1ps
`celldefine
//*****************************************************************
//   technology       : SG13G2
//   module name      : msr_cel2_1
//   cell_description : 2-input C-element, inverting output
//*****************************************************************

module msr_cel2_1 (Y, A, B);

	output Y;
	input A, B;

	// Function
	msr_cel2_1_udp u0 (Y, A, B);

	// Timing
	specify
		(A => Y) = (0.0, 0.0);
		(B => Y) = (0.0, 0.0);
	endspecify

endmodule
`endcelldefine
