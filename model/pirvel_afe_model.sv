// =============================================================================
// pirvel_afe_model.sv  Real-number model of the Pirvel analog macro
// =============================================================================

`timescale 1ps/1fs

// Every delay comes from the parameter file, so none is known to lint
/* verilator lint_off ZERODLY */

module pirvel_afe_model #(
    parameter string PARAMS = ""
) (
    input  logic        pd,
    input  logic        arm_start,
    input  logic        arm_stop,
    input  logic        start,
    input  logic        stop,
    output logic [63:0] thermo,
    output logic        done,
    output logic        pg,
    output logic        seen
);

    localparam int  STAGES = 66;
    localparam real NEVER  = 1.0e30;

    // pv_seen closes its SA sample through an RC delay after SB rises. The
    // model takes 1 ns at every corner; the circuit's delay moves with the
    // corners, so the model does not tell how far ahead of START a STOP
    // still counts.
    localparam real SEEN_WINDOW_PS = 1000.0;

    // -------------------------------------------------------------------------
    // Parameters from the file
    // -------------------------------------------------------------------------
    string corner;
    string source;
    real   buffer_start_ps;
    real   buffer_stop_ps;
    real   offset_ps;
    real   start_ps [STAGES];
    real   stop_ps  [STAGES];
    real   release_ns;
    real   guard_ns;
    bit    loaded;

    function automatic bit is_space(input byte character);
        // Codes, because Icarus reads "\r" as a plain r
        return character == 8'd32 || character == 8'd9 || character == 8'd13 || character == 8'd10;
    endfunction

    function automatic bit is_digit(input byte character);
        return character >= "0" && character <= "9";
    endfunction

    // Position after an optional sign at position
    function automatic int after_sign(input string text, input int position);
        if (position < text.len() && (text[position] == "+" || text[position] == "-"))
            return position + 1;
        return position;
    endfunction

    // Position after the run of digits at position
    function automatic int after_digits(input string text, input int position);
        while (position < text.len() && is_digit(text[position]))
            position++;
        return position;
    endfunction

    // Decimal number with optional sign, fraction and exponent, nothing else
    function automatic bit is_number(input string text);
        int position;
        int mark;
        int digits;
        position = after_sign(text, 0);
        mark     = position;
        position = after_digits(text, position);
        digits   = position - mark;
        if (position < text.len() && text[position] == ".") begin
            mark     = position + 1;
            position = after_digits(text, mark);
            digits   = digits + position - mark;
        end
        if (digits == 0)
            return 1'b0;
        if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
            mark     = after_sign(text, position + 1);
            position = after_digits(text, mark);
            if (position == mark)
                return 1'b0;
        end
        return position == text.len();
    endfunction

    task load_parameters();
        string path;
        string line;
        string token;
        string key;
        string words [$];
        real   values [$];
        real   value;
        int    file;
        int    line_number;
        int    key_index;
        bit    found [9];
        string keys [9];

        keys = '{"corner", "source", "buffer_start_ps", "buffer_stop_ps", "offset_ps",
                 "start_ps", "stop_ps", "release_ns", "guard_ns"};
        foreach (found[i])
            found[i] = 1'b0;

        path = PARAMS;
        void'($value$plusargs("params=%s", path));
        if (path == "")
            $fatal(1, "pirvel_afe_model: no parameter file (PARAMS or +params=FILE)");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "pirvel_afe_model: cannot open parameter file %s", path);

        line_number = 0;
        while (!$feof(file)) begin
            line = "";
            if ($fgets(line, file) == 0)
                break;
            line_number++;

            // Words up to the comment
            words.delete();
            token = "";
            for (int i = 0; i < line.len(); i++) begin
                if (line[i] == "#")
                    break;
                if (is_space(line[i])) begin
                    if (token.len() > 0)
                        words.push_back(token);
                    token = "";
                end else begin
                    token = $sformatf("%s%c", token, line[i]);
                end
            end
            if (token.len() > 0)
                words.push_back(token);
            if (words.size() == 0)
                continue;

            key = words.pop_front();
            key_index = -1;
            foreach (keys[i])
                if (keys[i] == key)
                    key_index = i;
            if (key_index < 0)
                $fatal(1, "pirvel_afe_model: %s line %0d: unknown key %s", path, line_number, key);
            if (found[key_index])
                $fatal(1, "pirvel_afe_model: %s line %0d: key %s given twice", path, line_number, key);
            if (words.size() == 0)
                $fatal(1, "pirvel_afe_model: %s line %0d: key %s has no value", path, line_number, key);
            found[key_index] = 1'b1;

            if (key_index <= 1) begin
                if (words.size() != 1)
                    $fatal(1, "pirvel_afe_model: %s line %0d: %s takes one word, got %0d",
                           path, line_number, key, words.size());
                if (key_index == 0)
                    corner = words[0];
                else
                    source = words[0];
                continue;
            end

            values.delete();
            foreach (words[i]) begin
                if (!is_number(words[i]) || $sscanf(words[i], "%f", value) != 1)
                    $fatal(1, "pirvel_afe_model: %s line %0d: %s is not a number",
                           path, line_number, words[i]);
                values.push_back(value);
            end

            // Key order as in keys[]; Icarus cannot take a case on strings
            if (key_index == 5 || key_index == 6) begin
                if (values.size() != STAGES)
                    $fatal(1, "pirvel_afe_model: %s line %0d: %s takes %0d values, got %0d",
                           path, line_number, key, STAGES, values.size());
                for (int i = 0; i < STAGES; i++)
                    if (key_index == 5)
                        start_ps[i] = values[i];
                    else
                        stop_ps[i] = values[i];
            end else begin
                if (values.size() != 1)
                    $fatal(1, "pirvel_afe_model: %s line %0d: %s takes 1 value, got %0d",
                           path, line_number, key, values.size());
                case (key_index)
                    2:       buffer_start_ps = values[0];
                    3:       buffer_stop_ps  = values[0];
                    4:       offset_ps       = values[0];
                    7:       release_ns      = values[0];
                    default: guard_ns        = values[0];
                endcase
            end
        end
        $fclose(file);

        // Every key exactly once
        foreach (keys[i])
            if (!found[i])
                $fatal(1, "pirvel_afe_model: %s: key %s is missing", path, keys[i]);

        // Physical ranges
        if (buffer_start_ps <= 0.0 || buffer_stop_ps <= 0.0)
            $fatal(1, "pirvel_afe_model: %s: buffer delays must be positive", path);
        foreach (start_ps[i])
            if (start_ps[i] <= 0.0 || stop_ps[i] <= 0.0)
                $fatal(1, "pirvel_afe_model: %s: stage %0d has a delay that is not positive", path, i);
        if (release_ns < 0.0 || guard_ns < 0.0)
            $fatal(1, "pirvel_afe_model: %s: release_ns and guard_ns must not be negative", path);

        // The freeze of stage i is decided when the start edge reaches it. A
        // stop edge not yet launched then reaches stage 1 at least stop_ps[0]
        // later, so the decision needs no look-ahead while -offset_ps is less.
        if (offset_ps <= -stop_ps[0])
            $fatal(1, "pirvel_afe_model: %s: offset_ps %f is not above -stop_ps[0]", path, offset_ps);

        $display("pirvel_afe_model: %s, corner %s, delays from %s", path, corner, source);
    endtask

    // -------------------------------------------------------------------------
    // Header and release guard
    // -------------------------------------------------------------------------
    // Each falling edge schedules its own release, tagged with the edge count,
    // so a release counts only if its input stayed low for the whole delay.
    logic        lrst;
    logic        lrstb;
    int unsigned pd_edges;
    int unsigned lrst_edges;
    int unsigned release_tag;
    int unsigned guard_tag;

    initial begin
        lrst        = 1'b1;
        lrstb       = 1'b1;
        pd_edges    = 0;
        lrst_edges  = 0;
        release_tag = 0;
        guard_tag   = 0;
        loaded      = 1'b0;
        load_parameters();
        loaded = 1'b1;
    end

    // A PD already low at time zero is released once the file is read
    always @(pd or loaded) begin
        pd_edges++;
        if (pd !== 1'b0)
            lrst = 1'b1;
        else if (loaded)
            release_tag <= #(release_ns * 1000.0) pd_edges;
    end

    always @(release_tag)
        if (release_tag == pd_edges && pd === 1'b0)
            lrst = 1'b0;

    always @(lrst) begin
        lrst_edges++;
        if (lrst)
            lrstb = 1'b1;
        else
            guard_tag <= #(guard_ns * 1000.0) lrst_edges;
    end

    always @(guard_tag)
        if (guard_tag == lrst_edges && !lrst)
            lrstb = 1'b0;

    assign pg = !lrstb;

    // -------------------------------------------------------------------------
    // Input buffers
    // -------------------------------------------------------------------------
    // A buffer becomes ready once it sees its input low while armed and out of
    // reset, so a level already high at arming is never taken. It then fires
    // on the first rising input and holds until ARM falls or LRSTB rises.
    logic start_reset;
    logic stop_reset;
    logic start_ready;
    logic stop_ready;
    logic start_fired;
    logic stop_fired;
    logic start_fired_late;
    logic stop_fired_late;

    assign start_reset = (arm_start !== 1'b1) || (lrstb !== 1'b0);
    assign stop_reset  = (arm_stop  !== 1'b1) || (lrstb !== 1'b0);

    initial begin
        start_fired      = 1'b0;
        stop_fired       = 1'b0;
        start_fired_late = 1'b0;
        stop_fired_late  = 1'b0;
    end

    always_latch
        if (start_reset)
            start_ready = 1'b0;
        else if (start === 1'b0)
            start_ready = 1'b1;

    always_latch
        if (stop_reset)
            stop_ready = 1'b0;
        else if (stop === 1'b0)
            stop_ready = 1'b1;

    always @(posedge start or posedge start_reset)
        if (start_reset)
            start_fired <= 1'b0;
        else if (start_ready)
            start_fired <= 1'b1;

    always @(posedge stop or posedge stop_reset)
        if (stop_reset)
            stop_fired <= 1'b0;
        else if (stop_ready)
            stop_fired <= 1'b1;

    // Rising output after the buffer delay, falling at once on reset
    always @(start_fired)
        start_fired_late <= #(buffer_start_ps) start_fired;

    always @(stop_fired)
        stop_fired_late <= #(buffer_stop_ps) stop_fired;

    // -------------------------------------------------------------------------
    // Line nodes
    // -------------------------------------------------------------------------
    // a_node[i] and b_node[i] enter start and stop stage i, so a_node[0] is SA,
    // b_node[0] is SB and b_node[66] is the far end of the stop line.
    logic a_node [STAGES + 1];
    logic b_node [STAGES + 1];
    logic held   [STAGES];
    real  stop_rise [STAGES + 1];
    real  stop_fall [STAGES + 1];

    initial
        for (int i = 0; i <= STAGES; i++) begin
            a_node[i]    = 1'b0;
            b_node[i]    = 1'b0;
            stop_rise[i] = NEVER;
            stop_fall[i] = NEVER;
            if (i < STAGES)
                held[i] = 1'b0;
        end

    always @(start_fired or start_fired_late)
        a_node[0] = start_fired && start_fired_late;

    always @(stop_fired or stop_fired_late)
        b_node[0] = stop_fired && stop_fired_late;

    // -------------------------------------------------------------------------
    // Stop line
    // -------------------------------------------------------------------------
    // tb(i) = tb(i-1) + stop_ps[i-1] for both edges. The arrival times of the
    // whole line are known once SB switches, since the stop line never freezes.
    always @(posedge b_node[0]) begin
        real arrival;
        arrival = $realtime;
        for (int i = 0; i <= STAGES; i++) begin
            stop_rise[i] = arrival;
            stop_fall[i] = NEVER;
            if (i < STAGES)
                arrival = arrival + stop_ps[i];
        end
    end

    always @(negedge b_node[0]) begin
        real arrival;
        arrival = $realtime;
        for (int i = 0; i <= STAGES; i++) begin
            stop_fall[i] = arrival;
            if (i < STAGES)
                arrival = arrival + stop_ps[i];
        end
    end

    for (genvar i = 0; i < STAGES; i++) begin : stop_stage
        always @(b_node[i])
            b_node[i + 1] <= #(stop_ps[i]) b_node[i];
    end

    // -------------------------------------------------------------------------
    // Start line and freeze rule
    // -------------------------------------------------------------------------
    // Active stage i passes the start edge only if ta(i) < tb(i) + offset_ps,
    // with tb(i) of a stop edge whose footer is still off at ta(i). A stage
    // that fails holds however late its input rose, until its footer turns
    // back on (ARM_STOP dropped first) or its input falls.
    function automatic bit frozen(input int stage, input real start_arrival);
        return stop_rise[stage] <= start_arrival - offset_ps && stop_fall[stage] > start_arrival;
    endfunction

    for (genvar i = 0; i < STAGES; i++) begin : start_stage
        localparam bit ACTIVE = (i >= 1) && (i <= 64);

        always @(posedge a_node[i])
            if (ACTIVE && frozen(i, $realtime))
                held[i] = 1'b1;
            else
                a_node[i + 1] <= #(start_ps[i]) 1'b1;

        always @(negedge a_node[i]) begin
            held[i] = 1'b0;
            a_node[i + 1] <= #(start_ps[i]) 1'b0;
        end

        always @(negedge b_node[i])
            if (held[i] && a_node[i]) begin
                held[i] = 1'b0;
                a_node[i + 1] <= #(start_ps[i]) 1'b1;
            end
    end

    // -------------------------------------------------------------------------
    // Outputs
    // -------------------------------------------------------------------------
    // T[k] is the output of active stage k + 1. T and DONE are held low by LRST.
    for (genvar k = 0; k < 64; k++) begin : thermometer
        assign thermo[k] = a_node[k + 2] && !lrst;
    end

    assign done = b_node[STAGES] && !lrst;

    // Start-seen: SA sampled 1 ns after SB rises, read only while DONE is high
    logic stop_late;
    logic sample_closed;
    logic start_seen;

    initial
        stop_late = 1'b0;

    always @(b_node[0])
        stop_late <= #(SEEN_WINDOW_PS) b_node[0];

    assign sample_closed = b_node[0] && stop_late;

    always_latch
        if (!sample_closed)
            start_seen = a_node[0];

    assign seen = start_seen && done;

endmodule

/* verilator lint_on ZERODLY */
