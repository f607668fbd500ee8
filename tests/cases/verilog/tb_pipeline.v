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
			for (column = 0; column < BITS; column = column + 1) begin : bits
				`CELL dut (
					.A(y[row*BITS+column]), .A_N(y_n[row*BITS+column]),
					.B(b[row*BITS+column]), .B_N(b_n[row*BITS+column]),
					.Y(y[(row+1)*BITS+column]), .Y_N(y_n[(row+1)*BITS+column]),
					.PC(pc[row%4]), .VBN(1'b0), .VSS(1'b0));
			end
		end
	endgenerate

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
