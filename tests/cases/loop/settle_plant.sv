// Settling-run top closed around ideal buffers and a window detector, for the loop bench's tests.
`timescale 1ps/1ps

module settle_plant #(
    parameter int PRESET_COARSE = 5,
    parameter int PRESET_FINE = 4,
    parameter int WINDOW = 20,             // ps, full width
    parameter int PIN_TO_CKI = 130,        // ps, slower than the table's 90 ps inbuf
    parameter int AFTER_LINE = 570,        // ps, fout to fb
    parameter int TO_REF = 100,            // ps, pin to ref
    parameter int CYCLES = 400
) ();

    localparam int PERIOD = 1667;

    logic ckin = 1'b0, cki, ref_clock, fb, clk_logic, early = 1'b0, late = 1'b0;
    logic [4:0] dout;
    real last_fb, last_fout, last_cki;
    int first_error = 0;

    always #(PERIOD / 2) ckin = ~ckin;
    assign #(PIN_TO_CKI) cki = ckin;
    assign #(TO_REF) ref_clock = ckin;
    assign #(AFTER_LINE) fb = dout[0];
    assign clk_logic = dout[1];

    settle_top #(.PRESET_COARSE(PRESET_COARSE), .PRESET_FINE(PRESET_FINE)) dut (
        .din({ref_clock, ckin, cki, late, early, clk_logic}), .dout
    );

    // DETECTOR AND RETIMING
    logic pd_early = 1'b0, pd_late = 1'b0;
    real error;
    always @(posedge fb) last_fb = $realtime;
    always @(posedge cki) last_cki = $realtime;
    always @(posedge dout[0]) last_fout = $realtime;
    always @(posedge ref_clock) begin
        #300;
        error = last_fb - ($realtime - 300);
        while (error > PERIOD / 2) error -= PERIOD;
        while (error <= -PERIOD / 2) error += PERIOD;
        pd_early = error < -WINDOW / 2;
        pd_late = error > WINDOW / 2;
    end
    always @(posedge clk_logic) begin
        early <= pd_early;
        late <= pd_late;
    end

    // the behavioural line's delay from the pin, printed for the first launched edge
    always @(posedge dout[0]) if (first_error == 0) begin
        first_error = 1;
        $display("FOUT %0d %0d", $time, $time - (last_cki - PIN_TO_CKI));
    end

    initial begin
        repeat (CYCLES) @(posedge ckin);
        $display("TIMEOUT");
        $finish;
    end

    always @(posedge dout[4]) begin
        #1000;
        $finish;
    end

endmodule
