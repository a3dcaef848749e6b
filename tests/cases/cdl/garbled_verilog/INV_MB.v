// INV_MB with a declaration that lost its semicolon
`timescale 1ns/10ps
`celldefine
module INV_MB (A, Y, BP, VDD, VSS);

	input A
	output Y;
	inout BP;
	inout VDD;
	inout VSS;

	not (Y, A);

endmodule
`endcelldefine
