`timescale 1ns/1ps
module naive_ecrl_xor2 (A, A_N, B, B_N, Y, Y_N, PC, VBN, VSS);

	input A, A_N, B, B_N;
	output Y, Y_N;
	input PC, VBN, VSS;

	// Function

	assign Y = PC ? A ^ B : 1'bz;
	assign Y_N = PC ? ~(A ^ B) : 1'bz;

endmodule
