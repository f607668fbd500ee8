`timescale 1ns/1ps
`celldefine
module js_ecrl_xor2 (A, A_N, B, B_N, Y, Y_N, PC, VBN, VSS);

	input A, A_N, B, B_N;
	output Y, Y_N;
	input PC, VBN, VSS;

	// Function

	reg state;

	// Inputs are sampled on the rising edge of PC only, because the slice keeps its state while PC is
	// high and its inputs fall back to (0, 0) during its hold quarter.
	always @(posedge PC)
		if ((A ^ A_N) & (B ^ B_N))
			state <= A ^ B;
		else
			state <= 1'bx;

	bufif1 (Y, state, PC);
	notif1 (Y_N, state, PC);

endmodule
`endcelldefine
