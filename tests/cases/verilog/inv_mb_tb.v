// Testbench of the INV_MB model: Y = !A, each edge of Y delayed by its specify value
`timescale 1ps/1ps
module inv_mb_tb;
	parameter RISE = 0;
	parameter FALL = 0;

	reg a;
	wire y, bp, vdd, vss;
	integer start, failures;

	INV_MB dut (.A(a), .Y(y), .BP(bp), .VDD(vdd), .VSS(vss));

	task check_edge(input value, input integer expected);
		begin
			start = $time;
			a = value;
			@(y);
			if ($time - start != expected) begin
				$display("FAIL Y after A=%b: %0d ps, expected %0d ps", value, $time - start, expected);
				failures = failures + 1;
			end
			#1000;
			if (y !== !value) begin
				$display("FAIL Y=%b with A=%b", y, value);
				failures = failures + 1;
			end
		end
	endtask

	initial begin
		failures = 0;
		a = 1'b0;
		#1000;
		check_edge(1'b1, FALL);
		check_edge(1'b0, RISE);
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
