// Coarse decoder testbench

module coarse_decoder_tb;

    reg  [3:0]  w;
    wire [11:6] d;
    reg  [5:0]  expected [0:15];
    reg  [8*512-1:0] table_path;
    integer word;
    integer passed;
    integer failed;
    integer table_file;

    coarse_decoder dut (.w(w), .d(d));

    initial begin
        // Table III of the filter paper, D11 first
        expected[0]  = 6'b000001;
        expected[1]  = 6'b000010;
        expected[2]  = 6'b000011;
        expected[3]  = 6'b000100;
        expected[4]  = 6'b000111;
        expected[5]  = 6'b001000;
        expected[6]  = 6'b001111;
        expected[7]  = 6'b010000;
        expected[8]  = 6'b011111;
        expected[9]  = 6'b100000;
        expected[10] = 6'b111111;

        // Words 11 to 15 keep every leg on
        for (word = 11; word < 16; word = word + 1)
            expected[word] = 6'b111111;

        // Open the table for the model check
        if (!$value$plusargs("table=%s", table_path))
            $fatal(1, "decoder: give the table file as +table=FILE");
        table_file = $fopen(table_path, "w");
        if (table_file == 0)
            $fatal(1, "decoder: cannot write %0s", table_path);
        $fdisplay(table_file, "# coarse_decoder: Icarus table written by rtl/coarse_decoder_tb.v, word and D11..D6");

        // Apply every word
        passed = 0;
        failed = 0;
        for (word = 0; word < 16; word = word + 1) begin
            w = word;
            #1;
            $fdisplay(table_file, "%0d %b", word, d);
            if (d === expected[word]) begin
                passed = passed + 1;
                $display("decoder: word %0d D11..D6 %b pass", word, d);
            end else begin
                failed = failed + 1;
                $display("decoder: word %0d D11..D6 %b, expected %b, FAIL", word, d, expected[word]);
            end
        end
        $fclose(table_file);

        $display("decoder: 16 words, %0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "decoder: mismatch in %0d of 16 words", failed);
        $finish;
    end

endmodule
