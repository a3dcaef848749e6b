// INV_MB with no direction for Y
`timescale 1ns/10ps
`celldefine
module INV_MB (A, Y, BP, VDD, VSS);

	input A;
	inout BP;
	inout VDD;
	inout VSS;

	not (Y, A);

endmodule
`endcelldefine
