// INV_MB with a port EN that the schematic lacks
`timescale 1ns/10ps
`celldefine
module INV_MB (A, EN, Y, BP, VDD, VSS);

	input A;
	input EN;
	output Y;
	inout BP;
	inout VDD;
	inout VSS;

	not (Y, A);

endmodule
`endcelldefine
