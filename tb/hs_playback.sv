// Plays sampled lane outputs into hs_datapath and prints the PRBS figures.
`timescale 1ps / 1ps

module hs_playback;

    localparam int MAX_CYCLES        = 65536;
    localparam int HALF_PERIOD       = 1600;
    localparam int SETUP             = 400;
    localparam int START_CYCLES      = 32; // most cycles before the detector runs
    localparam int LATENCY_CYCLES    = 24;

    logic         CKL = 1'b1;
    logic         RSTN = 1'b0;
    logic [23:0]  Q = '0;
    logic [3:0]   ORDER;
    logic [383:0] LLR;
    logic [255:0] SIGNS;
    logic         RUN = 1'b0;
    logic         HALF = 1'b0;
    logic [15:0]  COUNT_FROM;
    logic [15:0]  COUNT_WORDS;
    logic [15:0]  WORD;
    logic         WORD_VALID;
    logic [15:0]  ERRORS;
    logic [15:0]  BITS;
    logic         RUNNING;
    logic [23:0]  SLICER_BITS;
    logic         SLICER_VALID;
    logic         RESET_N;

    hs_datapath datapath (.*);

    // DECISION TABLE
    // The tables are turned into the detector's decision table on a clock
    // of its own while the datapath is still in reset, as the configuration
    // clock does in the lane's logic.
    logic table_clock = 1'b0;
    logic table_reset_n = 1'b1;
    logic table_changed = 1'b0;
    logic table_ready;

    hs_signs signs (
        .CLK     (table_clock),
        .RSTN    (table_reset_n),
        .LLR     (LLR),
        .CHANGED (table_changed),
        .HOLD    (1'b1),
        .HALF    (HALF),
        .SIGNS   (SIGNS),
        .READY   (table_ready)
    );

    task automatic table_tick();
        #(20000) table_clock = 1'b1;
        #(20000) table_clock = 1'b0;
    endtask

    task automatic build_signs();
        #(1000) table_reset_n = 1'b0;
        #(1000) table_reset_n = 1'b1;
        table_changed = 1'b1;
        table_tick();
        table_changed = 1'b0;
        // With HALF set the table is formed twice, once for HALF and once for the tables.
        for (int tick = 0; tick < 600 && table_ready !== 1'b1; tick++)
            table_tick();
        if (table_ready !== 1'b1)
            $fatal(1, "decision table not ready after 600 cycles");
    endtask

    logic [23:0] even_samples [MAX_CYCLES];
    logic [23:0] odd_samples  [MAX_CYCLES];
    int          cycle_count;
    int          whole_words;
    int          strobes;

    always @(posedge CKL)
        if (WORD_VALID === 1'b1)
            strobes++;

    // TEXT HELPERS
    function automatic int hex_value(input byte character);
        if (character >= "0" && character <= "9") return character - "0";
        if (character >= "a" && character <= "f") return character - "a" + 10;
        if (character >= "A" && character <= "F") return character - "A" + 10;
        return -1;
    endfunction

    function automatic string trimmed(input string text);
        int first;
        int last;
        first = 0;
        last  = text.len() - 1;
        while (first <= last && (text[first] == " " || text[first] == "\t"))
            first++;
        while (last >= first && (text[last] == " " || text[last] == "\t" || text[last] == "\n" || text[last] == "\r"))
            last--;
        if (first > last)
            return "";
        return text.substr(first, last);
    endfunction

    // Parses exactly `digits` hex digits from text[start], or returns -1.
    function automatic longint parse_hex(input string text, input int start, input int digits);
        longint value;
        value = 0;
        if (start + digits > text.len())
            return -1;
        for (int i = 0; i < digits; i++) begin
            if (hex_value(text[start + i]) < 0)
                return -1;
            value = value * 16 + hex_value(text[start + i]);
        end
        return value;
    endfunction

    // READ CYCLES
    task automatic read_cycles(input string name);
        int     file;
        int     line_number;
        string  line;
        string  text;
        longint even_value;
        longint odd_value;

        file = $fopen(name, "r");
        if (file == 0)
            $fatal(1, "cannot open cycles file '%s'", name);
        cycle_count = 0;
        line_number = 0;
        while ($fgets(line, file) != 0) begin
            line_number++;
            text = trimmed(line);
            if (text.len() == 0 || text[0] == "#")
                continue;
            even_value = parse_hex(text, 0, 6);
            odd_value  = parse_hex(text, 7, 6);
            if (text.len() != 13 || (text[6] != " " && text[6] != "\t") || even_value < 0 || odd_value < 0)
                $fatal(1, "%s:%0d: expected two 6-digit hex numbers, got '%s'", name, line_number, text);
            if (cycle_count == MAX_CYCLES)
                $fatal(1, "%s: more than %0d cycles", name, MAX_CYCLES);
            even_samples[cycle_count] = even_value[23:0];
            odd_samples[cycle_count]  = odd_value[23:0];
            cycle_count++;
        end
        $fclose(file);
        if (cycle_count == 0)
            $fatal(1, "%s: no cycles", name);
    endtask

    // READ TABLES
    // Entries use the $readmemh form, one a line with // comments, but are
    // parsed here so that a short or garbled file stops the run.
    task automatic read_tables(input string name);
        int     file;
        int     line_number;
        int     entries;
        string  line;
        string  text;
        longint value;

        file = $fopen(name, "r");
        if (file == 0)
            $fatal(1, "cannot open table file '%s'", name);
        entries     = 0;
        line_number = 0;
        LLR         = '0;
        while ($fgets(line, file) != 0) begin
            line_number++;
            text = trimmed(line);
            if (text.len() == 0 || (text.len() >= 2 && text[0] == "/" && text[1] == "/"))
                continue;
            value = (text.len() <= 2) ? parse_hex(text, 0, text.len()) : -1;
            if (value < 0)
                $fatal(1, "%s:%0d: expected one 8-bit hex entry, got '%s'", name, line_number, text);
            if (entries == 48)
                $fatal(1, "%s:%0d: more than 48 entries", name, line_number);
            LLR[8 * entries +: 8] = value[7:0];
            entries++;
        end
        $fclose(file);
        if (entries != 48)
            $fatal(1, "%s: %0d entries, expected 48", name, entries);
    endtask

    // VIRTUAL CKL
    // Each call gives one falling edge (even capture) and the next rising
    // edge (odd capture), with Q set SETUP ahead of each edge.
    task automatic play_cycle(input logic [23:0] even_sample, input logic [23:0] odd_sample);
        #(HALF_PERIOD - SETUP) Q = even_sample;
        #(SETUP)               CKL = 1'b0;
        #(HALF_PERIOD - SETUP) Q = odd_sample;
        #(SETUP)               CKL = 1'b1;
    endtask

    // RUN
    initial begin
        string cycles_name;
        string llr_name;
        string order_text;
        string count_text;
        longint order_value;
        longint count_value;
        longint first_word;

        if (!$value$plusargs("cycles=%s", cycles_name))
            $fatal(1, "missing +cycles=FILE");
        if (!$value$plusargs("llr=%s", llr_name))
            $fatal(1, "missing +llr=FILE");
        if (!$value$plusargs("order=%s", order_text))
            $fatal(1, "missing +order=H");
        if (!$value$plusargs("count_from=%s", count_text))
            $fatal(1, "missing +count_from=N");

        order_value = (order_text.len() == 1) ? parse_hex(order_text, 0, 1) : -1;
        if (order_value < 0)
            $fatal(1, "+order=%s is not one hex digit", order_text);
        count_value = 0;
        if (count_text.len() == 0 || count_text.len() > 5)
            $fatal(1, "+count_from=%s is not a word index", count_text);
        for (int i = 0; i < count_text.len(); i++) begin
            if (count_text[i] < "0" || count_text[i] > "9")
                $fatal(1, "+count_from=%s is not a word index", count_text);
            count_value = count_value * 10 + (count_text[i] - "0");
        end
        if (count_value > 65535)
            $fatal(1, "+count_from=%s is out of range", count_text);

        if ($test$plusargs("half"))
            HALF = 1'b1;

        read_cycles(cycles_name);
        read_tables(llr_name);

        // Word w holds cycles 4w to 4w+3 (8w to 8w+7 at half speed), and counting stops at the last
        // whole word so that the flush cycles after the file are never counted.
        // The checker seeds from the word before the first counted one, so
        // counting starts at word 1 at the earliest. A start past the file is
        // moved to the last index, because COUNT_WORDS of 0 would otherwise
        // count the flush words.
        whole_words = cycle_count / (HALF ? 8 : 4);
        first_word  = (count_value == 0) ? 1 : count_value;
        ORDER       = order_value[3:0];
        if (whole_words > first_word) begin
            COUNT_FROM  = count_value[15:0];
            COUNT_WORDS = 16'(whole_words - first_word);
        end else begin
            COUNT_FROM  = 16'hFFFF;
            COUNT_WORDS = 16'd1;
        end

        // reset, then the detector's release
        build_signs();
        repeat (4) play_cycle('0, '0);
        if ((^{WORD, WORD_VALID, ERRORS, BITS}) === 1'bx)
            $fatal(1, "unknown datapath output in reset");
        #(100) RSTN = 1'b1;
        RUN = 1'b1;
        // RUNNING is read just after the rising edge, because the cycle
        // played next is the first one that the detector takes.
        for (int cycle = 0; cycle < START_CYCLES && RUNNING !== 1'b1; cycle++) begin
            play_cycle('0, '0);
            #(1);
        end
        if (RUNNING !== 1'b1)
            $fatal(1, "detector not running %0d cycles after reset", START_CYCLES);

        // cycles
        for (int cycle = 0; cycle < cycle_count; cycle++)
            play_cycle(even_samples[cycle], odd_samples[cycle]);
        repeat (LATENCY_CYCLES) play_cycle('0, '0);

        // report
        if (whole_words <= first_word)
            $display("note: no whole word at or after word %0d in %0d cycles", first_word, cycle_count);
        if ((^{WORD, WORD_VALID, ERRORS, BITS}) === 1'bx)
            $fatal(1, "unknown datapath output at the end of the run");
        if (strobes < whole_words)
            $fatal(1, "datapath gave %0d words, expected at least %0d", strobes, whole_words);
        $display("prbs_errors = %0d", ERRORS);
        $display("prbs_bits = %0d", BITS);
        $display("words = %0d", whole_words);
        $finish;
    end

endmodule
