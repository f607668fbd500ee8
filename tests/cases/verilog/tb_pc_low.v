`timescale 1ns/1ps
`ifndef CELL
`define CELL js_ecrl_xor2
`endif
module tb_pc_low;

	reg a, a_n, b, b_n, pc;
	wire y, y_n;
	integer state;

	`CELL dut (.A(a), .A_N(a_n), .B(b), .B_N(b_n), .Y(y), .Y_N(y_n), .PC(pc), .VBN(1'b0), .VSS(1'b0));

	task show(input string when);
		$display("PC_LOW when=%s Y=%b Y_N=%b", when, y, y_n);
	endtask

	initial begin
		pc = 1'b0;
		{a, a_n, b, b_n} = 4'b0000;
		#10 show("start");

		// inputs move while PC is low
		for (state = 0; state < 4; state = state + 1) begin
			{a, b} = state[1:0];
			{a_n, b_n} = ~state[1:0];
			#10 show("inputs");
		end
		{a, a_n, b, b_n} = 4'b1111;
		#10 show("illegal");

		// after each legal evaluation
		for (state = 0; state < 4; state = state + 1) begin
			{a, b} = state[1:0];
			{a_n, b_n} = ~state[1:0];
			#10 pc = 1'b1;
			#10 pc = 1'b0;
			#10 show("fallen");
			{a, a_n, b, b_n} = 4'b0000;
			#10 show("withdrawn");
		end
		$finish;
	end

endmodule
