// ---------------------------------------------------------------------------
// sequencer.sv   divider phases and burst launch
// ---------------------------------------------------------------------------

module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       trig,
    input  logic [9:0] tune,
    output logic [9:0] pu_n,
    output logic [9:0] pd,
    output logic       rchg_n,
    output logic       share,
    output logic       share_n,
    output logic       fire,
    output logic       bias_en,
    output logic       ready
);

    // IDLE cycles after RELEASE before a trigger is taken: 11 busy cycles
    // plus these make the 15-cycle accept spacing
    localparam logic [2:0] HOLDOFF    = 3'd3;
    localparam logic [2:0] SHARE_LAST = 3'd5;
    localparam logic [2:0] FIRE_LAST  = 3'd1;

    typedef enum logic [2:0] {
        IDLE    = 3'd0,
        BREAK   = 3'd1,
        SHARE   = 3'd2,
        ISOLATE = 3'd3,
        FIRE    = 3'd4,
        RELEASE = 3'd5
    } phase_t;

    // clock gates
    // A flop clocked at 32 MHz draws about 0.6 uW with its data held, so the
    // reset path, the wake path and the state machine run on gated clocks
    // that open only while something they hold is about to change. In the
    // settled IDLE only the trigger synchroniser sees every clk edge.
    logic reset_clk, wake_clk, state_clk;
    logic reset_enable, wake_enable, state_enable;

    sg13g2_lgcp_1 reset_gate (.GCLK(reset_clk), .CLK(clk), .GATE(reset_enable));
    sg13g2_lgcp_1 wake_gate  (.GCLK(wake_clk),  .CLK(clk), .GATE(wake_enable));
    sg13g2_lgcp_1 state_gate (.GCLK(state_clk), .CLK(clk), .GATE(state_enable));

    // reset synchroniser
    logic [1:0] rst_sync;
    logic       rst_i_n;

    assign reset_enable = ~rst_i_n;

    always_ff @(posedge reset_clk or negedge rst_n)
        if (!rst_n) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};

    assign rst_i_n = rst_sync[1];

    // en synchroniser and wake flop
    // en clears both stages and the wake flop at once, so a glitch of any
    // length empties the whole path and waking always takes three clk edges.
    logic       en_clear_n;
    logic [1:0] en_sync;
    logic       awake;

    assign en_clear_n  = en & rst_i_n;
    assign wake_enable = ~awake;

    always_ff @(posedge wake_clk or negedge en_clear_n)
        if (!en_clear_n) en_sync <= 2'b00;
        else             en_sync <= {en_sync[0], 1'b1};

    always_ff @(posedge wake_clk or negedge en_clear_n)
        if (!en_clear_n) awake <= 1'b0;
        else             awake <= en_sync[1];

    // trigger synchroniser and edge
    logic [2:0] trig_sync;
    logic       trig_edge;

    always_ff @(posedge clk or negedge rst_i_n)
        if (!rst_i_n) begin
            trig_sync <= 3'b000;
            trig_edge <= 1'b0;
        end else begin
            trig_sync <= {trig_sync[1:0], trig};
            trig_edge <= trig_sync[1] & ~trig_sync[2];
        end

    // phase state machine
    phase_t     phase, phase_next;
    logic [2:0] count, count_next;

    always_comb begin
        phase_next = phase;
        count_next = count;
        case (phase)
            IDLE: begin
                if (count != HOLDOFF) count_next = count + 3'd1;
                if (trig_edge && count == HOLDOFF) begin
                    phase_next = BREAK;
                    count_next = 3'd0;
                end
            end
            BREAK: phase_next = SHARE;
            SHARE: begin
                count_next = count + 3'd1;
                if (count == SHARE_LAST) begin
                    phase_next = ISOLATE;
                    count_next = 3'd0;
                end
            end
            ISOLATE: phase_next = FIRE;
            FIRE: begin
                count_next = count + 3'd1;
                if (count == FIRE_LAST) begin
                    phase_next = RELEASE;
                    count_next = 3'd0;
                end
            end
            RELEASE: begin
                phase_next = IDLE;
                count_next = 3'd0;
            end
            default: begin
                phase_next = IDLE;
                count_next = 3'd0;
            end
        endcase

        // Asleep means IDLE with the hold-off restarted, so the reservoirs
        // that standby grounded are precharged again before any burst.
        if (!awake) begin
            phase_next = IDLE;
            count_next = 3'd0;
        end
    end

    always_ff @(posedge state_clk or negedge rst_i_n)
        if (!rst_i_n) begin
            phase <= IDLE;
            count <= 3'd0;
        end else begin
            phase <= phase_next;
            count <= count_next;
        end

    // registered phase flags
    // Each divider line changes with one flop and the wake flop only, so no
    // decoding glitch reaches an isolated reservoir.
    logic idle_q, share_q, fire_q, ready_q;

    always_ff @(posedge state_clk or negedge rst_i_n)
        if (!rst_i_n) begin
            idle_q  <= 1'b0;
            share_q <= 1'b0;
            fire_q  <= 1'b0;
            ready_q <= 1'b0;
        end else begin
            idle_q  <= (phase_next == IDLE);
            share_q <= (phase_next == SHARE);
            fire_q  <= (phase_next == FIRE);
            ready_q <= (phase_next == IDLE) && (count_next == HOLDOFF) && awake;
        end

    // settled IDLE, awake or asleep
    // Nothing above changes there without a trigger edge or a change of
    // awake, so the state gate closes.
    logic settled;

    assign settled = (phase == IDLE) && idle_q && !share_q && !fire_q && !trig_edge
                     && (count == (awake ? HOLDOFF : 3'd0)) && (ready_q == awake);
    assign state_enable = ~settled;

    // outputs
    // Standby grounds every reservoir through its plates: share and the
    // pull-downs on, pull-ups and recharge off, so no unit input floats.
    logic idle;

    assign idle    = awake & idle_q;
    assign pu_n    = ~(tune & {10{idle}});
    assign pd      = awake ? (~tune & {10{idle_q}}) : 10'h3ff;
    assign rchg_n  = ~idle;
    assign share   = ~awake | share_q;
    assign share_n = ~share;
    assign fire    = awake & fire_q;
    assign bias_en = awake;
    assign ready   = awake & ready_q;

endmodule
