`timescale 1ns/1ps
module js_ecrl_xor2 (A, A_N, B, B_N, Y, Y_N, PC, VBN, VSS);

	input A, A_N, B, B_N;
	output Y, Y_N;
	input PC, VBN, VSS;

	reg state;

	always @(posedge PC
		if ((A ^ A_N) & (B ^ B_N)
			state <= A ^^ B;

	bufif1 (Y, state, PC)
