// INV_MB logic model, with no timing until the cell has a Liberty file
`timescale 1ns/10ps
`celldefine
module INV_MB (A, Y, BP, VDD, VSS);

	input A;
	output Y;
	inout BP;
	inout VDD;
	inout VSS;

	// Function

	not (Y, A);

endmodule
`endcelldefine
