module bbpd_votes;

    localparam int MAX_WORDS = 4096;
    localparam int FLUSH_CYCLES = 16;

    logic clk = 1'b0;
    logic rst = 1'b1;
    logic [7:0] data = 8'd0;
    logic [7:0] edges = 8'd0;
    logic [15:0] word;
    logic [15:0] edge_word;
    logic word_valid;
    logic [4:0] word_load;
    logic [15:0] early_total;
    logic [15:0] late_total;

    string path;
    string text;
    int file;
    int fields;
    int words;
    logic [7:0] data_word;
    logic [7:0] edge_word_in;

    deser pairing (
        .clk(clk),
        .rst(rst),
        .data(data),
        .edges(edges),
        .word(word),
        .edge_word(edge_word),
        .word_valid(word_valid),
        .word_load(word_load)
    );

    bbpd detector (
        .clk(clk),
        .rst(rst),
        .word_load(word_load[0]),
        .word(word),
        .edge_word(edge_word),
        .early_low(),
        .early_high(),
        .late_low(),
        .late_high(),
        .vote_low(),
        .vote_high(),
        .any_early(),
        .any_late(),
        .early_total(early_total),
        .late_total(late_total)
    );

    always #1 clk = ~clk;

    // one word a line, data then edge, bit 7 first
    initial begin
        if (!$value$plusargs("words=%s", path))
            $fatal(1, "no word file given (+words=FILE)");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", path);

        @(negedge clk);
        rst = 1'b0;

        words = 0;
        for (int line = 0; line <= MAX_WORDS; line++) begin
            if ($fgets(text, file) == 0)
                break;
            fields = $sscanf(text, "%b %b", data_word, edge_word_in);
            if (text.len() != 18 || text[8] != " " || text[17] != "\n" || fields != 2)
                $fatal(1, "unreadable word on line %0d of %s", line + 1, path);
            for (int column = 0; column < 17; column++) begin
                if (column != 8 && text[column] != "0" && text[column] != "1")
                    $fatal(1, "unreadable word on line %0d of %s", line + 1, path);
            end
            if (line == MAX_WORDS)
                $fatal(1, "more than %0d words in %s", MAX_WORDS, path);
            data = data_word;
            edges = edge_word_in;
            @(negedge clk);
            words++;
        end
        $fclose(file);

        // the counts and totals trail the words through the pairing and the detector's registers, so words
        // without a transition are clocked in until they are out
        data = {8{data[7]}};
        edges = {8{data[7]}};
        repeat (FLUSH_CYCLES) @(negedge clk);

        $display("words = %0d", words);
        $display("early_total = %0d", early_total);
        $display("late_total = %0d", late_total);
        $finish;
    end

endmodule
