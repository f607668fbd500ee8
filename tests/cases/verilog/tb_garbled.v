`timescale 1ns/1ps
module tb_garbled;

	reg a, a_n, b, b_n, pc;
	wire y, y_n;

	js_ecrl_xor2 dut (.A(a), .A_N(a_n), .B(b), .B_N(b_n), .Y(y), .Y_N(y_n), .PC(pc), .VBN(1'b0), .VSS(1'b0));

	initial begin
		pc = 1'b0
		{a, a_n, b, b_n} = 4'b1001;
		#10 pc = 1'b1;
		#10 $display("EVALUATE A=%b B=%b Y=%b Y_N=%b", a, b, y, y_n);
	end

