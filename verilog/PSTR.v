// PSTR logic model, with no timing until the cell has a Liberty file
`timescale 1ns/10ps
`celldefine
module PSTR (A, Y, VDD, VSS);

	input A;
	output Y;
	inout VDD;
	inout VSS;

	// Function

	buf (Y, A);

endmodule
`endcelldefine
