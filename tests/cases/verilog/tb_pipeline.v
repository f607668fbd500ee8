`timescale 1ns/1ps
`ifndef CELL
`define CELL js_ecrl_xor2
`endif
module tb_pipeline;

	// A phase is high over its evaluate and hold quarters, so its crest, the middle of the hold quarter,
	// comes a quarter and a half after its rising edge. A stage's inputs fall a quarter after it rises,
	// while it holds, as they do in the array.
	localparam STAGES = 8, BITS = 4, WORDS = 16, QUARTER = 10;

	reg [BITS-1:0] words [0:WORDS-1];
	reg [BITS-1:0] operands [0:STAGES*WORDS-1];
	reg [8*1024-1:0] words_file, operands_file;

	reg [3:0] pc;
	reg [BITS-1:0] source_a;
	reg [STAGES*BITS-1:0] source_b;
	wire [(STAGES+1)*BITS-1:0] y, y_n;
	wire [STAGES*BITS-1:0] b, b_n;

	integer quarter, stage, word, rising, cresting;

	// sources, on the phase before their stage, withdrawn to (0, 0) while their phase is low
	assign y[BITS-1:0] = pc[3] ? source_a : {BITS{1'b0}};
	assign y_n[BITS-1:0] = pc[3] ? ~source_a : {BITS{1'b0}};

	genvar row, column;
	generate
		for (row = 0; row < STAGES; row = row + 1) begin : stages
			assign b[row*BITS +: BITS] = pc[(row+3)%4] ? source_b[row*BITS +: BITS] : {BITS{1'b0}};
			assign b_n[row*BITS +: BITS] = pc[(row+3)%4] ? ~source_b[row*BITS +: BITS] : {BITS{1'b0}};
`ifndef ARRAY_DEMO
			for (column = 0; column < BITS; column = column + 1) begin : bits
				`CELL dut (
					.A(y[row*BITS+column]), .A_N(y_n[row*BITS+column]),
					.B(b[row*BITS+column]), .B_N(b_n[row*BITS+column]),
					.Y(y[(row+1)*BITS+column]), .Y_N(y_n[(row+1)*BITS+column]),
					.PC(pc[row%4]), .VBN(1'b0), .VSS(1'b0));
			end
`endif
		end
	endgenerate

`ifdef ARRAY_DEMO
	wire vss = 1'b0;

	// the generated array in place of the chain of one cell; its inner stage outputs are read by name
	array_demo dut (
		.A0(y[0]), .A0_N(y_n[0]), .A1(y[1]), .A1_N(y_n[1]), .A2(y[2]), .A2_N(y_n[2]), .A3(y[3]), .A3_N(y_n[3]),
		.K0_0(b[0]), .K0_0_N(b_n[0]), .K0_1(b[1]), .K0_1_N(b_n[1]), .K0_2(b[2]), .K0_2_N(b_n[2]), .K0_3(b[3]), .K0_3_N(b_n[3]),
		.K1_0(b[4]), .K1_0_N(b_n[4]), .K1_1(b[5]), .K1_1_N(b_n[5]), .K1_2(b[6]), .K1_2_N(b_n[6]), .K1_3(b[7]), .K1_3_N(b_n[7]),
		.K2_0(b[8]), .K2_0_N(b_n[8]), .K2_1(b[9]), .K2_1_N(b_n[9]), .K2_2(b[10]), .K2_2_N(b_n[10]), .K2_3(b[11]), .K2_3_N(b_n[11]),
		.K3_0(b[12]), .K3_0_N(b_n[12]), .K3_1(b[13]), .K3_1_N(b_n[13]), .K3_2(b[14]), .K3_2_N(b_n[14]), .K3_3(b[15]), .K3_3_N(b_n[15]),
		.K4_0(b[16]), .K4_0_N(b_n[16]), .K4_1(b[17]), .K4_1_N(b_n[17]), .K4_2(b[18]), .K4_2_N(b_n[18]), .K4_3(b[19]), .K4_3_N(b_n[19]),
		.K5_0(b[20]), .K5_0_N(b_n[20]), .K5_1(b[21]), .K5_1_N(b_n[21]), .K5_2(b[22]), .K5_2_N(b_n[22]), .K5_3(b[23]), .K5_3_N(b_n[23]),
		.K6_0(b[24]), .K6_0_N(b_n[24]), .K6_1(b[25]), .K6_1_N(b_n[25]), .K6_2(b[26]), .K6_2_N(b_n[26]), .K6_3(b[27]), .K6_3_N(b_n[27]),
		.K7_0(b[28]), .K7_0_N(b_n[28]), .K7_1(b[29]), .K7_1_N(b_n[29]), .K7_2(b[30]), .K7_2_N(b_n[30]), .K7_3(b[31]), .K7_3_N(b_n[31]),
		.Y0(y[32]), .Y0_N(y_n[32]), .Y1(y[33]), .Y1_N(y_n[33]), .Y2(y[34]), .Y2_N(y_n[34]), .Y3(y[35]), .Y3_N(y_n[35]),
		.PC0(pc[0]), .PC1(pc[1]), .PC2(pc[2]), .PC3(pc[3]), .VBN(1'b0), .VSS(vss));
	assign y[7:4] = {dut.S0_Y3, dut.S0_Y2, dut.S0_Y1, dut.S0_Y0};
	assign y_n[7:4] = {dut.S0_Y3_N, dut.S0_Y2_N, dut.S0_Y1_N, dut.S0_Y0_N};
	assign y[11:8] = {dut.S1_Y3, dut.S1_Y2, dut.S1_Y1, dut.S1_Y0};
	assign y_n[11:8] = {dut.S1_Y3_N, dut.S1_Y2_N, dut.S1_Y1_N, dut.S1_Y0_N};
	assign y[15:12] = {dut.S2_Y3, dut.S2_Y2, dut.S2_Y1, dut.S2_Y0};
	assign y_n[15:12] = {dut.S2_Y3_N, dut.S2_Y2_N, dut.S2_Y1_N, dut.S2_Y0_N};
	assign y[19:16] = {dut.S3_Y3, dut.S3_Y2, dut.S3_Y1, dut.S3_Y0};
	assign y_n[19:16] = {dut.S3_Y3_N, dut.S3_Y2_N, dut.S3_Y1_N, dut.S3_Y0_N};
	assign y[23:20] = {dut.S4_Y3, dut.S4_Y2, dut.S4_Y1, dut.S4_Y0};
	assign y_n[23:20] = {dut.S4_Y3_N, dut.S4_Y2_N, dut.S4_Y1_N, dut.S4_Y0_N};
	assign y[27:24] = {dut.S5_Y3, dut.S5_Y2, dut.S5_Y1, dut.S5_Y0};
	assign y_n[27:24] = {dut.S5_Y3_N, dut.S5_Y2_N, dut.S5_Y1_N, dut.S5_Y0_N};
	assign y[31:28] = {dut.S6_Y3, dut.S6_Y2, dut.S6_Y1, dut.S6_Y0};
	assign y_n[31:28] = {dut.S6_Y3_N, dut.S6_Y2_N, dut.S6_Y1_N, dut.S6_Y0_N};
`endif

	initial begin
		if (!$value$plusargs("words=%s", words_file) || !$value$plusargs("operands=%s", operands_file))
			$fatal(1, "give +words=FILE and +operands=FILE");
		$readmemh(words_file, words);
		$readmemh(operands_file, operands);
		for (word = 0; word < WORDS; word = word + 1)
			if (^words[word] === 1'bx)
				$fatal(1, "%0s holds fewer than %0d words", words_file, WORDS);
		for (word = 0; word < STAGES * WORDS; word = word + 1)
			if (^operands[word] === 1'bx)
				$fatal(1, "%0s holds fewer than %0d words", operands_file, STAGES * WORDS);
		$display("PIPELINE stages=%0d bits=%0d words=%0d", STAGES, BITS, WORDS);

		pc = 4'b0000;
		source_a = {BITS{1'b0}};
		source_b = {STAGES*BITS{1'b0}};

		// Quarter q raises phase q mod 4 and lowers the phase two before it. Word j is evaluated by stage
		// k in quarter 4j + k, so its data are loaded into the sources of phase q mod 4 as that rises.
		for (quarter = -1; quarter <= 4 * (WORDS - 1) + STAGES + 1; quarter = quarter + 1) begin
			rising = (quarter + 4) % 4;
			for (stage = 0; stage < STAGES; stage = stage + 1)
				if ((stage + 3) % 4 == rising) begin
					word = (quarter + 1 - stage) / 4;
					source_b[stage*BITS +: BITS] = (word >= 0 && word < WORDS) ? operands[stage*WORDS+word] : {BITS{1'b0}};
				end
			if (rising == 3) begin
				word = (quarter + 1) / 4;
				source_a = (word >= 0 && word < WORDS) ? words[word] : {BITS{1'b0}};
			end
			pc[rising] = 1'b1;
			pc[(rising+2)%4] = 1'b0;

			// crests of the phase that rose a quarter earlier
			#(QUARTER / 2);
			cresting = (quarter + 3) % 4;
			for (stage = 0; stage < STAGES; stage = stage + 1)
				if (stage % 4 == cresting) begin
					word = (quarter - 1 - stage) / 4;
					if (quarter - 1 - stage >= 0 && word < WORDS)
						$display("CREST stage=%0d word=%0d Y=%b Y_N=%b", stage, word,
							y[(stage+1)*BITS +: BITS], y_n[(stage+1)*BITS +: BITS]);
				end
			#(QUARTER - QUARTER / 2);
		end
		$finish;
	end

endmodule
