// PSBBICS_P port list only: a current sensor with an analog input, so it has no logic model
`timescale 1ns/10ps
`celldefine
module PSBBICS_P (BP, VG, SENSE, OUT, VDD, VSS);

	inout BP;
	input VG;
	output SENSE;
	output OUT;
	inout VDD;
	inout VSS;

endmodule
`endcelldefine
