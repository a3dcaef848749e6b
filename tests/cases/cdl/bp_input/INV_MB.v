// INV_MB with BP declared as an input
`timescale 1ns/10ps
`celldefine
module INV_MB (A, Y, BP, VDD, VSS);

	input A;
	output Y;
	input BP;
	inout VDD;
	inout VSS;

	not (Y, A);

endmodule
`endcelldefine
