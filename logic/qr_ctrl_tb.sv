`timescale 1ns / 1ps

module qr_ctrl_tb;

    // 20 MHz serial port
    localparam realtime HALF_PERIOD = 25;
    localparam realtime CSB_SETUP = 20;
    localparam realtime CSB_HOLD = 20;
    localparam realtime CSB_HIGH = 50;
    localparam realtime SETTLE = 2;

    localparam int RANDOM_FRAMES = 2000;
    localparam int REPORT_LIMIT = 10;

    // en enla refsel trim
    localparam logic [8:0] RESET_WORD = {1'b1, 1'b1, 1'b0, 6'd32};

    logic       rstb;
    logic       csb;
    logic       sck;
    logic       sdi;
    wire        sdo;
    wire  [5:0] trim;
    wire        refsel;
    wire        en;
    wire        enla;

    qr_ctrl dut (
        .rstb(rstb),
        .csb(csb),
        .sck(sck),
        .sdi(sdi),
        .sdo(sdo),
        .trim(trim),
        .refsel(refsel),
        .en(en),
        .enla(enla)
    );

    // reference model
    logic [8:0] model_shift;
    logic [8:0] model_word;
    int         model_edges;

    int  failures = 0;
    int  unknowns = 0;
    int  frames = 0;
    int  reports = 0;
    int  seed = 20260521;
    bit  frame_bad;
    logic [8:0] previous_shift;
    logic [8:0] read_back;

    function automatic logic random_bit();
        return $random(seed) & 1;
    endfunction

    function automatic int random_below(int limit);
        return $unsigned($random(seed)) % limit;
    endfunction

    task automatic report(input string what);
        frame_bad = 1;
        if (reports < REPORT_LIMIT)
            $display("mismatch at %0.1f ns, frame %0d: %s (model word %b shift %b, outputs %b%b%b%b sdo %b)",
                     $realtime, frames, what, model_word, model_shift, en, enla, refsel, trim, sdo);
        reports++;
    endtask

    // an output with x or z counts as unknown and fails its frame. The reduction xor
    // stands in for $isunknown, which Icarus 13 gets wrong on a concatenation.
    task automatic expect_outputs(input string where);
        if (^{sdo, en, enla, refsel, trim} === 1'bx) begin
            unknowns++;
            report({"unknown output ", where});
        end else if ({en, enla, refsel, trim} !== model_word)
            report({"latch ", where});
        else if (sdo !== model_shift[8])
            report({"sdo ", where});
    endtask

    task automatic close_check();
        if (frame_bad)
            failures++;
        frame_bad = 0;
    endtask

    // frame steps
    task automatic begin_frame(input logic first_bit);
        frames++;
        model_edges = 0;
        previous_shift = model_shift;
        read_back = 'x;
        csb = 0;
        sdi = first_bit;
        #(CSB_SETUP - SETTLE);
        expect_outputs("after csb falls");
        #(SETTLE);
    endtask

    task automatic clock_bit(input logic next_bit);
        if (model_edges > 0)
            #(HALF_PERIOD);
        if (model_edges < 9)
            read_back[8 - model_edges] = sdo;
        sck = 1;
        model_shift = {model_shift[7:0], sdi};
        model_edges++;
        #(HALF_PERIOD);
        sck = 0;
        expect_outputs("after sck rises");
        sdi = next_bit;
    endtask

    task automatic end_frame();
        #(CSB_HOLD);
        csb = 1;
        if (model_edges == 9)
            model_word = model_shift;
        #(SETTLE);
        expect_outputs("after csb rises");
        if (model_edges >= 9 && read_back !== previous_shift)
            report($sformatf("read-back %b, expected %b", read_back, previous_shift));
        #(CSB_HIGH - SETTLE);
        close_check();
    endtask

    task automatic frame(input int edges, input logic [63:0] stream);
        begin_frame(stream[0]);
        for (int k = 0; k < edges; k++)
            clock_bit(k + 1 < edges ? stream[k + 1] : random_bit());
        end_frame();
    endtask

    task automatic write_word(input logic [8:0] word);
        logic [63:0] stream;
        stream = {$random(seed), $random(seed)};
        for (int k = 0; k < 9; k++)
            stream[k] = word[8 - k];
        frame(9, stream);
    endtask

    task automatic write_random(input int edges);
        frame(edges, {$random(seed), $random(seed)});
    endtask

    // reset with sck low; csb may be high or low
    task automatic pulse_reset();
        rstb = 0;
        model_shift = RESET_WORD;
        model_word = RESET_WORD;
        model_edges = 0;
        #(SETTLE);
        expect_outputs("after rstb falls");
        #(CSB_HIGH);
        rstb = 1;
        #(SETTLE);
        expect_outputs("after rstb rises");
        #(CSB_HIGH);
    endtask

    // sck pulses between frames must be ignored
    task automatic idle_clocks(input int count);
        repeat (count) begin
            sdi = random_bit();
            #(HALF_PERIOD) sck = 1;
            #(HALF_PERIOD) sck = 0;
        end
        #(CSB_HIGH);
        expect_outputs("after idle sck");
    endtask

    initial begin
        rstb = 1;
        csb = 1;
        sck = 0;
        sdi = 0;
        model_shift = 'x;
        model_word = 'x;
        frame_bad = 0;

        // power-up reset
        #(CSB_HIGH);
        pulse_reset();
        close_check();

        // frame lengths
        write_random(0);
        write_word(9'b0_0_1_010101);
        write_random(8);
        write_random(10);
        write_word(9'b1_0_1_111111);
        write_random(1);
        write_random(16);
        write_random(17);
        write_random(25);
        write_random(41);
        write_random(57);
        write_word(9'b0_1_0_000000);
        write_random(0);
        idle_clocks(9);

        // random frames, mostly of nine edges
        repeat (RANDOM_FRAMES) begin
            case (random_below(8))
                0: write_random(random_below(21));
                1: write_random(random_below(64));
                default: write_random(9);
            endcase
            if (random_below(16) == 0)
                idle_clocks(1 + random_below(10));
        end

        // reset between frames
        write_word(9'b0_0_1_000111);
        pulse_reset();
        close_check();

        // reset after four edges; the five that follow make no frame
        begin_frame(random_bit());
        repeat (4) clock_bit(random_bit());
        pulse_reset();
        repeat (5) clock_bit(random_bit());
        end_frame();

        write_word(9'b1_1_1_101010);
        write_random(9);

        $display("failures = %0d", failures);
        $display("unknowns = %0d", unknowns);
        $display("frames = %0d", frames);
        $finish;
    end

endmodule
