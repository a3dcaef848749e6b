// SLICE_END port list only: taps and wiring, so it has no logic model
`timescale 1ns/10ps
`celldefine
module SLICE_END (BP, VDD, VSS);

	inout BP;
	inout VDD;
	inout VSS;

endmodule
`endcelldefine
