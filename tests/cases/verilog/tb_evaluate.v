`timescale 1ns/1ps
`ifndef CELL
`define CELL js_ecrl_xor2
`endif
module tb_evaluate;

	reg a, a_n, b, b_n, pc;
	wire y, y_n;
	reg [1:0] order [0:3];
	integer step;

	`CELL dut (.A(a), .A_N(a_n), .B(b), .B_N(b_n), .Y(y), .Y_N(y_n), .PC(pc), .VBN(1'b0), .VSS(1'b0));

	// every legal state, and the outputs flip from one evaluation to the next
	initial begin
		order[0] = 2'b00;
		order[1] = 2'b01;
		order[2] = 2'b11;
		order[3] = 2'b10;
		pc = 1'b0;
		{a, a_n, b, b_n} = 4'b0000;
		for (step = 0; step < 4; step = step + 1) begin
			#10 {a, b} = order[step];
			{a_n, b_n} = ~order[step];
			#10 pc = 1'b1;
			#10 $display("EVALUATE A=%b B=%b Y=%b Y_N=%b", a, b, y, y_n);
			#10 pc = 1'b0;
			{a, a_n, b, b_n} = 4'b0000;
		end
		$finish;
	end

endmodule
