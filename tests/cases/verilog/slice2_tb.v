// Testbench of the SLICE2_PSBBICS_P model: Yn = !An with each arc's own delays, SENSE and OUT low
`timescale 1ps/1ps
module slice2_tb;
	parameter RISE0 = 0;
	parameter FALL0 = 0;
	parameter RISE1 = 0;
	parameter FALL1 = 0;

	reg [1:0] a;
	wire [1:0] y;
	wire bp, vg, sense, out, vdd, vss;
	integer start, failures;

	SLICE2_PSBBICS_P dut (.A0(a[0]), .A1(a[1]), .Y0(y[0]), .Y1(y[1]), .BP(bp), .VG(vg), .SENSE(sense),
		.OUT(out), .VDD(vdd), .VSS(vss));

	task check_edge(input integer index, input value, input integer expected);
		begin
			start = $time;
			a[index] = value;
			@(y);
			if ($time - start != expected) begin
				$display("FAIL Y%0d after A%0d=%b: %0d ps, expected %0d ps", index, index, value, $time - start,
					expected);
				failures = failures + 1;
			end
			#1000;
			if (y !== ~a || sense !== 1'b0 || out !== 1'b0) begin
				$display("FAIL Y=%b SENSE=%b OUT=%b with A=%b", y, sense, out, a);
				failures = failures + 1;
			end
		end
	endtask

	initial begin
		failures = 0;
		a = 2'b00;
		#1000;
		check_edge(0, 1'b1, FALL0);
		check_edge(0, 1'b0, RISE0);
		check_edge(1, 1'b1, FALL1);
		check_edge(1, 1'b0, RISE1);
		if (failures == 0)
			$display("PASS");
		$finish;
	end

	// Y that never moves would leave check_edge waiting, so stop after 100 ns of simulated time.
	initial begin
		#100000;
		$display("FAIL stopped at %0d ps", $time);
		$finish;
	end
endmodule
