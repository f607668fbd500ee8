`timescale 1ns/1ps
`ifndef CELL
`define CELL js_ecrl_xor2
`endif
module tb_hold;

	reg a, a_n, b, b_n, pc;
	wire y, y_n;
	reg [1:0] start;
	integer state;

	`CELL dut (.A(a), .A_N(a_n), .B(b), .B_N(b_n), .Y(y), .Y_N(y_n), .PC(pc), .VBN(1'b0), .VSS(1'b0));

	task show(input string step);
		$display("HOLD A=%b B=%b step=%s Y=%b Y_N=%b", start[1], start[0], step, y, y_n);
	endtask

	task apply(input [1:0] value);
		{a, b} = value;
		{a_n, b_n} = ~value;
	endtask

	// evaluate, then move the inputs while PC stays high
	initial begin
		pc = 1'b0;
		{a, a_n, b, b_n} = 4'b0000;
		for (state = 0; state < 4; state = state + 1) begin
			start = state[1:0];
			#10 apply(start);
			#10 pc = 1'b1;
			#10 show("evaluated");
			{a, a_n, b, b_n} = 4'b0000;
			#10 show("withdrawn");
			{a, a_n, b, b_n} = 4'bzzzz;
			#10 show("released");
			apply(start ^ 2'b10);
			#10 show("opposite");
			apply(start ^ 2'b11);
			#10 show("same");
			#10 pc = 1'b0;
			{a, a_n, b, b_n} = 4'b0000;
			#10 show("fallen");
		end
		$finish;
	end

endmodule
