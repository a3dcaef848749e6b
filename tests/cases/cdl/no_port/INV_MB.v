// INV_MB without the port Y
`timescale 1ns/10ps
`celldefine
module INV_MB (A, BP, VDD, VSS);

	input A;
	inout BP;
	inout VDD;
	inout VSS;

	not (Y, A);

endmodule
`endcelldefine
