`timescale 1ns/1ps
`ifndef CELL
`define CELL js_ecrl_xor2
`endif
module tb_illegal;

	reg a, a_n, b, b_n, pc;
	wire y, y_n;
	reg [3:0] pairs [0:9];
	integer index;

	`CELL dut (.A(a), .A_N(a_n), .B(b), .B_N(b_n), .Y(y), .Y_N(y_n), .PC(pc), .VBN(1'b0), .VSS(1'b0));

	task show(input string phase);
		$display("ILLEGAL pair=%b phase=%s Y=%b Y_N=%b", pairs[index], phase, y, y_n);
	endtask

	// A A_N B B_N at the rising edge
	initial begin
		pairs[0] = 4'b0000;
		pairs[1] = 4'b0001;
		pairs[2] = 4'b1101;
		pairs[3] = 4'b0100;
		pairs[4] = 4'b0111;
		pairs[5] = 4'b1111;
		pairs[6] = 4'bx001;
		pairs[7] = 4'bzz01;
		pairs[8] = 4'b10x1;
		pairs[9] = 4'b01z0;
	end

	// each illegal evaluation is followed by a legal one (A = 1, B = 0)
	initial begin
		pc = 1'b0;
		{a, a_n, b, b_n} = 4'b0000;
		for (index = 0; index < 10; index = index + 1) begin
			#10 {a, a_n, b, b_n} = pairs[index];
			#10 pc = 1'b1;
			#10 show("high");
			#10 pc = 1'b0;
			#10 show("low");
			{a, a_n, b, b_n} = 4'b1001;
			#10 pc = 1'b1;
			#10 show("next");
			#10 pc = 1'b0;
		end
		$finish;
	end

endmodule
