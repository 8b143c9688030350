// ----------------------------------------------------------------------------
// decimator_tb.sv    decimator words against the golden model
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module decimator_tb;

    localparam real PERIOD  = 31.25;
    localparam real DRIVE   = 1.0;
    localparam real ASSERT  = 2.0;
    localparam int  CHUNK   = 256;
    localparam int  PRINTED = 20;

    logic                CLK   = 1'b0;
    logic                RST_N = 1'b0;
    logic                DOUT  = 1'b0;
    logic         [2:0]  RATIO = 3'd0;
    logic                CHOP  = 1'b0;
    wire  signed  [37:0] DATA;
    wire                 VALID;
    wire                 OVER;

    decimator dut (.CLK, .RST_N, .DOUT, .RATIO, .CHOP, .DATA, .VALID, .OVER);

    // ------------------------------------------------------------------------
    // Tally
    // ------------------------------------------------------------------------

    int    checks   = 0;
    int    failures = 0;
    string vectors  = "";
    int    edge_index;

    task automatic check(input bit pass, input string what);
        checks++;
        if (!pass) begin
            failures++;
            if (failures <= PRINTED)
                $display("FAIL %s edge %0d: %s (RST_N %b RATIO %0d CHOP %b VALID %b OVER %b DATA %0d)",
                         vectors, edge_index, what, RST_N, RATIO, CHOP, VALID, OVER, DATA);
        end
    endtask

    // ------------------------------------------------------------------------
    // Clock
    // ------------------------------------------------------------------------

    bit clock_on = 1'b1;

    initial begin
        while (clock_on) begin
            #(PERIOD / 2) CLK = 1'b1;
            #(PERIOD / 2) CLK = 1'b0;
        end
    end

    // ------------------------------------------------------------------------
    // Expected words
    // ------------------------------------------------------------------------

    int                 expected_at[$];
    logic         [1:0] expected_strobes[$];
    logic signed [37:0] expected_data[$];

    // Each edge is driven on the falling edge before it and checked on the
    // falling edge after it, so a call starts and ends on a falling edge.
    task automatic step(input logic bit_value);
        logic         [1:0] strobes;
        logic signed [37:0] data;
        #(DRIVE) DOUT = bit_value;
        @(negedge CLK);
        if (expected_at.size() > 0 && expected_at[0] == edge_index) begin
            void'(expected_at.pop_front());
            strobes = expected_strobes.pop_front();
            data    = expected_data.pop_front();
            check({VALID, OVER} === strobes, $sformatf("VALID %b OVER %b expected", strobes[1], strobes[0]));
            check(DATA === data, $sformatf("DATA %0d expected", data));
        end else begin
            check(VALID === 1'b0 && OVER === 1'b0, "no word expected");
        end
        edge_index++;
    endtask

    task automatic hold_reset(input int periods);
        #(ASSERT) RST_N = 1'b0;
        #(DRIVE);
        check(VALID === 1'b0 && OVER === 1'b0 && DATA === '0, "outputs cleared by reset");
        repeat (periods) begin
            @(negedge CLK);
            check(VALID === 1'b0 && OVER === 1'b0 && DATA === '0, "outputs cleared in reset");
        end
        #(ASSERT) RST_N = 1'b1;
    endtask

    // ------------------------------------------------------------------------
    // Vector files
    // ------------------------------------------------------------------------

    // Icarus 12 takes only a vector as the target of $fgets, so a line is
    // read one character at a time into a string, newline included.
    task automatic read_line(input int file, output string line);
        int character;
        line = "";
        do begin
            character = $fgetc(file);
            if (character >= 0)
                line = $sformatf("%s%c", line, character);
        end while (character >= 0 && character != "\n");
    endtask

    task automatic replay(input string path);
        int                  file, fields, needed, count, edges, words, listed, before_checks, before_failures;
        string               line, operation;
        logic [CHUNK-1:0]    chunk;
        longint              at, valid, over, data;
        bit                  understood;

        vectors         = path;
        edge_index      = 0;
        edges           = -1;
        words           = -1;
        listed          = 0;
        before_checks   = checks;
        before_failures = failures;
        expected_at.delete();
        expected_strobes.delete();
        expected_data.delete();

        // Icarus 12 starts automatic 2-state variables at x, so the fields are
        // cleared to give a short line the same effect as under Icarus 13.
        count = 0;
        at    = 0;
        valid = 0;
        over  = 0;
        data  = 0;

        file       = $fopen(path, "r");
        understood = file != 0;
        if (!understood)
            check(1'b0, "vector file cannot be opened");

        // every file starts with CHOP low
        @(negedge CLK);
        #(DRIVE) CHOP = 1'b0;
        hold_reset(2);
        while (understood && !$feof(file)) begin
            read_line(file, line);
            if (line.len() > 1 && line.substr(0, 1) != "//") begin
                void'($sscanf(line, "%s", operation));
                if (operation == "edges") begin
                    needed = 2;
                    fields = $sscanf(line, "%s %d", operation, edges);
                end else if (operation == "words") begin
                    needed = 2;
                    fields = $sscanf(line, "%s %d", operation, words);
                end else if (operation == "word") begin
                    needed = 5;
                    fields = $sscanf(line, "%s %d %d %d %d", operation, at, valid, over, data);
                    expected_at.push_back(int'(at));
                    expected_strobes.push_back({valid[0], over[0]});
                    expected_data.push_back(38'(data));
                    listed++;
                end else if (operation == "ratio") begin
                    needed = 2;
                    fields = $sscanf(line, "%s %d", operation, count);
                    #(DRIVE) RATIO = 3'(count);
                end else if (operation == "chop") begin
                    needed = 2;
                    fields = $sscanf(line, "%s %d", operation, count);
                    if (count != 0 && count != 1)
                        fields = 0;
                    #(DRIVE) CHOP = count[0];
                end else if (operation == "reset") begin
                    needed = 2;
                    fields = $sscanf(line, "%s %d", operation, count);
                    hold_reset(count);
                end else if (operation == "fill") begin
                    needed = 3;
                    fields = $sscanf(line, "%s %d %d", operation, count, at);
                    repeat (count) step(at[0]);
                end else if (operation == "bits") begin
                    needed = 3;
                    fields = $sscanf(line, "%s %d %h", operation, count, chunk);
                    if (count > CHUNK)
                        fields = 0;
                    for (int k = 0; k < count && fields == needed; k++) step(chunk[k]);
                end else begin
                    needed = 1;
                    fields = 0;
                end
                if (fields != needed) begin
                    check(1'b0, $sformatf("line not understood: %s", line));
                    understood = 1'b0;
                end
            end
        end
        if (file != 0)
            $fclose(file);

        check(edges == edge_index && words == listed && expected_at.size() == 0,
              $sformatf("%0d of %0d edges replayed, %0d of %0d words listed, %0d never strobed",
                        edge_index, edges, listed, words, expected_at.size()));
        $display("%s: %0d edges, %0d words, %0d checks, %0d failures", path, edge_index, words,
                 checks - before_checks, failures - before_failures);
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    initial begin
        string list, line, path;
        int    file, replayed;

        replayed = 0;
        if (!$value$plusargs("cases=%s", list))
            list = "tests/cases/decimator_cases.txt";
        file = $fopen(list, "r");
        if (file == 0) begin
            check(1'b0, $sformatf("case list %s cannot be opened", list));
        end else begin
            while (!$feof(file)) begin
                read_line(file, line);
                if (line.len() > 1 && line.substr(0, 1) != "//") begin
                    void'($sscanf(line, "%s", path));
                    replay(path);
                    replayed++;
                end
            end
            $fclose(file);
        end
        if (replayed == 0)
            check(1'b0, "no vector file replayed");

        clock_on = 1'b0;
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("decimator_tb done");
        $finish;
    end

endmodule
