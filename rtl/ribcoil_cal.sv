module ribcoil_cal (
    input  logic        clk,
    input  logic        en,
    input  logic        cmp,
    input  logic        man,
    input  logic [3:0]  code_in,
    input  logic [2:0]  trim,
    output logic [14:0] therm,
    output logic [3:0]  code,
    output logic        det_rst,
    output logic        cmp_clk,
    output logic        done,
    output logic        low
);

    localparam logic [2:0] LAST_SETTLE = 3'd3;
    localparam logic [2:0] STROBE = 3'd6;

    // a ramp moves one cell each RAMP_CLOCKS periods, so that the pads' common mode,
    // which their bias pulls back with about 66 ns, never moves by more than one cell
    localparam int RAMP_CLOCKS = 10;
    localparam logic [3:0] LAST_WAIT = 4'(RAMP_CLOCKS - 1);

    typedef enum logic [1:0] {
        IDLE,
        SEARCH,
        APPLY,
        FINISHED
    } state_t;

    function automatic logic [14:0] thermometer(input logic [3:0] count);
        for (int i = 0; i < 15; i++)
            thermometer[i] = count > 4'(i);
    endfunction

    // trim table
    // each entry is round(count * 10^(trim/20)) with halves rounded up, held at 15, so
    // a trim step scales the coil current by about 1 dB around the calibrated point.
    // A row lists the results for counts 15 down to 0.
    function automatic logic [3:0] trimmed(input logic [3:0] count, input logic [2:0] step);
        logic [63:0] row;
        case (step)
            3'b100: row = {4'd9, 4'd9, 4'd8, 4'd8, 4'd7, 4'd6, 4'd6, 4'd5,
                           4'd4, 4'd4, 4'd3, 4'd3, 4'd2, 4'd1, 4'd1, 4'd0};
            3'b101: row = {4'd11, 4'd10, 4'd9, 4'd8, 4'd8, 4'd7, 4'd6, 4'd6,
                           4'd5, 4'd4, 4'd4, 4'd3, 4'd2, 4'd1, 4'd1, 4'd0};
            3'b110: row = {4'd12, 4'd11, 4'd10, 4'd10, 4'd9, 4'd8, 4'd7, 4'd6,
                           4'd6, 4'd5, 4'd4, 4'd3, 4'd2, 4'd2, 4'd1, 4'd0};
            3'b111: row = {4'd13, 4'd12, 4'd12, 4'd11, 4'd10, 4'd9, 4'd8, 4'd7,
                           4'd6, 4'd5, 4'd4, 4'd4, 4'd3, 4'd2, 4'd1, 4'd0};
            3'b001: row = {4'd15, 4'd15, 4'd15, 4'd13, 4'd12, 4'd11, 4'd10, 4'd9,
                           4'd8, 4'd7, 4'd6, 4'd4, 4'd3, 4'd2, 4'd1, 4'd0};
            3'b010: row = {4'd15, 4'd15, 4'd15, 4'd15, 4'd14, 4'd13, 4'd11, 4'd10,
                           4'd9, 4'd8, 4'd6, 4'd5, 4'd4, 4'd3, 4'd1, 4'd0};
            3'b011: row = {4'd15, 4'd15, 4'd15, 4'd15, 4'd15, 4'd14, 4'd13, 4'd11,
                           4'd10, 4'd8, 4'd7, 4'd6, 4'd4, 4'd3, 4'd1, 4'd0};
            default: row = {4'd15, 4'd14, 4'd13, 4'd12, 4'd11, 4'd10, 4'd9, 4'd8,
                            4'd7, 4'd6, 4'd5, 4'd4, 4'd3, 4'd2, 4'd1, 4'd0};
        endcase
        return row[4 * count +: 4];
    endfunction

    // enable synchroniser
    logic en_meta;
    logic run;

    always_ff @(posedge clk or negedge en)
        if (!en)
            {run, en_meta} <= 2'b00;
        else
            {run, en_meta} <= {en_meta, 1'b1};

    // host pins
    // man, code_in and trim pass two flops each. A new code_in or trim is taken once two
    // successive synchronised samples agree, so a one-clock glitch or a skew between bits
    // is never applied. The first sample after enable is taken at once, together with man,
    // from flops that leave reset as en rises, so the host sets these pins before en rises
    // and holds them for three clock periods.
    logic       man_meta, man_sync;
    logic [3:0] code_in_meta, code_in_sync, code_in_last, code_in_taken;
    logic [2:0] trim_meta, trim_sync, trim_last, trim_taken;
    logic       first;

    always_ff @(posedge clk or negedge en)
        if (!en) begin
            {man_sync, man_meta} <= 2'b00;
            {code_in_taken, code_in_last, code_in_sync, code_in_meta} <= '0;
            {trim_taken, trim_last, trim_sync, trim_meta} <= '0;
        end else begin
            {man_sync, man_meta} <= {man_meta, man};
            {code_in_last, code_in_sync, code_in_meta} <= {code_in_sync, code_in_meta, code_in};
            {trim_last, trim_sync, trim_meta} <= {trim_sync, trim_meta, trim};
            if (first || code_in_sync == code_in_last)
                code_in_taken <= code_in_sync;
            if (first || trim_sync == trim_last)
                trim_taken <= trim_sync;
        end

    // sequencer, successive approximation and ramp
    state_t     state, state_next;
    logic [2:0] phase, phase_next;
    logic [3:0] trial_bit, trial_bit_next;
    logic [3:0] code_next;
    logic [3:0] calibrated, calibrated_next;
    logic [3:0] target;
    logic [3:0] wait_count, wait_count_next;
    logic       manual, manual_next;
    logic       released, released_next;
    logic       strobe_next;
    logic       low_next;
    logic [3:0] kept;

    assign first = state == IDLE && run;

    // cmp comes from the comparator's SR latch, strobed by cmp_clk one clock earlier, so
    // it has settled by the edge that ends the strobe and needs no synchroniser.
    assign kept = cmp ? code : code & ~trial_bit;

    // trim does not apply in manual mode, where the host has chosen the code itself
    assign target = manual ? code_in_taken : trimmed(calibrated, trim_taken);

    always_comb begin
        state_next = state;
        phase_next = phase;
        trial_bit_next = trial_bit;
        code_next = code;
        calibrated_next = calibrated;
        manual_next = manual;
        wait_count_next = wait_count == LAST_WAIT ? wait_count : wait_count + 4'd1;

        case (state)
            IDLE: begin
                manual_next = man_sync;
                wait_count_next = '0;
                if (man_sync) begin
                    state_next = APPLY;
                end else begin
                    state_next = SEARCH;
                    phase_next = '0;
                    trial_bit_next = 4'b1000;
                    code_next = 4'b1000;
                end
            end

            // the ramp's spacing counts from the final apply
            SEARCH: begin
                wait_count_next = '0;
                if (phase != STROBE) begin
                    phase_next = phase + 3'd1;
                end else if (trial_bit == 4'b0001) begin
                    state_next = APPLY;
                    trial_bit_next = '0;
                    code_next = kept;
                end else begin
                    phase_next = '0;
                    trial_bit_next = trial_bit >> 1;
                    code_next = kept | (trial_bit >> 1);
                end
            end

            // a change of target after done restarts the ramp, and the target may move
            // while the ramp runs
            default:
                if (code == target) begin
                    state_next = FINISHED;
                end else begin
                    state_next = APPLY;
                    if (wait_count == LAST_WAIT) begin
                        code_next = code < target ? code + 4'd1 : code - 4'd1;
                        wait_count_next = '0;
                    end
                end
        endcase

        // the search's result before trim
        if (state == SEARCH && state_next == APPLY)
            calibrated_next = code_next;

        released_next = state_next == SEARCH && phase_next > LAST_SETTLE;
        strobe_next = state_next == SEARCH && phase_next == STROBE;

        // every trial kept means that the pad stayed under the threshold at code 15: no
        // carrier or a low supply. An open network is not flagged, because its pads still
        // swing and the search ends at a normal-looking code.
        low_next = low || (state_next == FINISHED && !manual && calibrated == 4'd15);
    end

    always_ff @(posedge clk or negedge run)
        if (!run) begin
            state <= IDLE;
            phase <= '0;
            trial_bit <= '0;
            code <= '0;
            therm <= '0;
            calibrated <= '0;
            manual <= 1'b0;
            wait_count <= '0;
            released <= 1'b0;
            cmp_clk <= 1'b0;
            done <= 1'b0;
            low <= 1'b0;
        end else begin
            state <= state_next;
            phase <= phase_next;
            trial_bit <= trial_bit_next;
            code <= code_next;
            therm <= thermometer(code_next);
            calibrated <= calibrated_next;
            manual <= manual_next;
            wait_count <= wait_count_next;
            released <= released_next;
            cmp_clk <= strobe_next;
            done <= state_next == FINISHED;
            low <= low_next;
        end

    // det_rst is held as its inverse so that every register clears to zero. Verilator
    // starts from zero before en has any edge, and that must already be the reset state.
    assign det_rst = ~released;

endmodule
