`timescale 1ns / 1ps

module ingavar_ctrl_reset;

    // case index: gain in bits 3 to 0, strobe in bit 4, test in bit 5, en raised in bit 6
    localparam int CASES = 128;

    // The pins are unknown until the tester drives them. Levels given at time zero would race the
    // flops' first wait on clear, whose order the language leaves open.
    localparam time DRIVEN = 1ns;
    localparam time RAISED = 101ns;
    localparam time CHECKED = 201ns;

    logic [13:0] outputs [CASES];

    for (genvar index = 0; index < CASES; index++) begin : cases
        logic        en;
        logic        test;
        logic        strobe;
        logic [3:0]  gain;
        logic [11:0] shunt_n;
        logic        det_en;
        logic        done;

        ingavar_ctrl control (
            .en      (en),
            .test    (test),
            .strobe  (strobe),
            .gain    (gain),
            .shunt_n (shunt_n),
            .det_en  (det_en),
            .done    (done)
        );

        assign outputs[index] = {done, det_en, shunt_n};

        initial begin
            #DRIVEN;
            en = 1'b0;
            {test, strobe, gain} = 6'(index);
            if (index >= CASES / 2) begin
                #(RAISED - DRIVEN);
                en = 1'b1;
            end
        end
    end

    // one line per case with an unknown output, then the summary
    initial begin
        int unknown;
        int failed;
        int total;
        logic [13:0] seen;

        #CHECKED;
        failed = 0;
        total = 0;
        for (int index = 0; index < CASES; index++) begin
            seen = outputs[index];
            unknown = 0;
            for (int bit_index = 0; bit_index < 14; bit_index++)
                unknown += $isunknown(seen[bit_index]);
            if (unknown > 0) begin
                $display("case %0d: en %s, test %b, strobe %b, gain %0d: shunt_n %b, det_en %b, done %b, %0d unknown",
                         index, index >= CASES / 2 ? "raised" : "low", index[5], index[4], index[3:0],
                         seen[11:0], seen[12], seen[13], unknown);
                failed++;
                total += unknown;
            end
        end
        $display("summary: %0d cases, %0d with unknown outputs, %0d unknown outputs", CASES, failed, total);
    end

endmodule
