// Real-number model of the sawtail register file at one corner
//
// Timing and the read decision follow the corner's block runs, read once from the file named by +sawtail_params.
// A read returns the stored bit only when the bitline at sense enable is beyond VREF by the sense amplifier's offset
// and the latch decides before the falling clock edge ends the read. SLEEP is sampled with RE and WE, and while it
// is high the macro ignores both. Anything the macro does not guarantee (a setup or hold violation, a read and write
// of one row, an undecided read, an access in the cycle that wakes from sleep) gives X on Q or in the row written,
// so that a bench sees it.

`timescale 1ns/1ps

module sawtail (
    input  wire        CLK,
    input  wire        WE,
    input  wire [3:0]  WADDR,
    input  wire [15:0] D,
    input  wire        RE,
    input  wire [3:0]  RADDR,
    input  wire        SLEEP,
    input  wire [2:0]  TRIM,
    input  real        VREF,
    output reg  [15:0] Q
);

    // corner parameters
    real vdd_v;
    real rwl_ns;
    real se_ns [0:7];
    real zero_lag_ns;
    real zero_slope_v_per_ns;
    real one_droop_v;
    real offset_v;
    real decide_ns;
    real decide_split_v;
    real decide_tau_ns;
    real output_ns;
    real end_ns;
    real setup_ns;
    real hold_ns;
    real standby_off_a;
    real standby_on_a;
    real standby_supply_a;
    real sleep_supply_a;

    localparam integer COUNT = 25;
    string names [0:COUNT-1] = '{
        "vdd_v", "rwl_ns", "se_ns_0", "se_ns_1", "se_ns_2", "se_ns_3", "se_ns_4", "se_ns_5", "se_ns_6", "se_ns_7",
        "zero_lag_ns", "zero_slope_v_per_ns", "one_droop_v", "offset_v", "decide_ns", "decide_split_v",
        "decide_tau_ns", "output_ns", "setup_ns", "hold_ns", "standby_off_a", "standby_on_a", "standby_supply_a",
        "end_ns", "sleep_supply_a"
    };

    reg [15:0] rows [0:15];
    reg loaded = 0;

    // read equations

    function automatic real bitline_zero(input real se);
        real developing;
        developing = se - rwl_ns - zero_lag_ns;
        if (developing < 0.0)
            developing = 0.0;
        bitline_zero = vdd_v - zero_slope_v_per_ns * developing;
        if (bitline_zero < 0.0)
            bitline_zero = 0.0;
    endfunction

    function automatic real bitline_one();
        bitline_one = vdd_v - one_droop_v;
    endfunction

    function automatic real bitline(input bit stored, input real se);
        bitline = stored ? bitline_one() : bitline_zero(se);
    endfunction

    // Overdrive past the offset, positive when the latch resolves towards the stored bit.
    function automatic real overdrive(input bit stored, input real split);
        overdrive = stored ? split - offset_v : offset_v - split;
    endfunction

    function automatic real decision(input real overdrive);
        decision = decide_ns + decide_tau_ns * $ln(decide_split_v / overdrive);
        if (decision < 0.0)
            decision = 0.0;
    endfunction

    // parameter file

    function automatic bit is_digit(input byte character);
        is_digit = character >= "0" && character <= "9";
    endfunction

    function automatic bit is_number(input string text);
        integer i;
        integer digits;
        i = 0;
        digits = 0;
        if (i < text.len() && (text[i] == "+" || text[i] == "-"))
            i++;
        while (i < text.len() && is_digit(text[i])) begin
            i++;
            digits++;
        end
        if (i < text.len() && text[i] == ".") begin
            i++;
            while (i < text.len() && is_digit(text[i])) begin
                i++;
                digits++;
            end
        end
        if (digits == 0)
            return 0;
        if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
            i++;
            if (i < text.len() && (text[i] == "+" || text[i] == "-"))
                i++;
            digits = 0;
            while (i < text.len() && is_digit(text[i])) begin
                i++;
                digits++;
            end
            if (digits == 0)
                return 0;
        end
        is_number = i == text.len();
    endfunction

    function automatic integer index(input string name);
        index = -1;
        for (integer i = 0; i < COUNT; i++)
            if (names[i] == name)
                index = i;
    endfunction

    task automatic assign_parameter(input integer which, input real value);
        case (which)
            0: vdd_v = value;
            1: rwl_ns = value;
            2, 3, 4, 5, 6, 7, 8, 9: se_ns[which - 2] = value;
            10: zero_lag_ns = value;
            11: zero_slope_v_per_ns = value;
            12: one_droop_v = value;
            13: offset_v = value;
            14: decide_ns = value;
            15: decide_split_v = value;
            16: decide_tau_ns = value;
            17: output_ns = value;
            18: setup_ns = value;
            19: hold_ns = value;
            20: standby_off_a = value;
            21: standby_on_a = value;
            22: standby_supply_a = value;
            23: end_ns = value;
            24: sleep_supply_a = value;
        endcase
    endtask

    task automatic load(input string path);
        integer file;
        integer number;
        integer fields;
        integer which;
        reg [8*1024-1:0] raw;
        string line;
        string name;
        string value;
        string extra;
        real parsed;
        bit seen [0:COUNT-1];

        foreach (seen[i])
            seen[i] = 0;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "sawtail: cannot open parameter file %s", path);

        number = 0;
        while ($fgets(raw, file)) begin
            number++;
            line = raw;
            fields = $sscanf(line, "%s %s %s", name, value, extra);
            if (fields <= 0 || name[0] == "#")
                continue;
            if (fields != 2 || !is_number(value))
                $fatal(1, "sawtail: %s line %0d is not 'name value'", path, number);
            which = index(name);
            if (which < 0)
                $fatal(1, "sawtail: %s line %0d has unknown name %s", path, number, name);
            if (seen[which])
                $fatal(1, "sawtail: %s line %0d repeats %s", path, number, name);
            seen[which] = 1;
            void'($sscanf(value, "%f", parsed));
            assign_parameter(which, parsed);
        end
        $fclose(file);

        foreach (seen[i])
            if (!seen[i])
                $fatal(1, "sawtail: %s has no %s", path, names[i]);
        if (decide_split_v <= 0.0)
            $fatal(1, "sawtail: decide_split_v must be positive");
    endtask

    initial begin
        string path;
        if (!$value$plusargs("sawtail_params=%s", path))
            $fatal(1, "sawtail: no +sawtail_params=PATH");
        load(path);
        loaded = 1;
    end

    // input timing

    real last_rise = -1.0e9;
    real last_fall = -1.0e9;
    real changed_we = -1.0e9;
    real changed_waddr = -1.0e9;
    real changed_d = -1.0e9;
    real changed_re = -1.0e9;
    real changed_raddr = -1.0e9;
    real changed_sleep = -1.0e9;

    always @(WE) changed_we = $realtime;
    always @(WADDR) changed_waddr = $realtime;
    always @(D) changed_d = $realtime;
    always @(RE) changed_re = $realtime;
    always @(RADDR) changed_raddr = $realtime;
    always @(SLEEP) changed_sleep = $realtime;
    always @(negedge CLK) last_fall = $realtime;

    function automatic bit violated(input real changed, input real rise);
        violated = changed > rise - setup_ns;
    endfunction

    // The falling clock edge ends a read end_ns later, when the replica wordline falls and the delay line drops SE.
    function automatic bit ended(input real rise);
        ended = last_fall > rise && $realtime >= last_fall + end_ns;
    endfunction

    // supply current of the present mode, clock stopped
    real standby_a = 0.0;

    // SLEEP as sampled at the last edge, low before the first one
    reg slept = 1'b0;

    initial begin
        wait (loaded);
        standby_a = standby_supply_a;
    end

    // clock cycle

    integer reads = 0;

    always @(posedge CLK) begin : capture
        real rise;
        reg we;
        reg [3:0] waddr;
        reg [15:0] data;
        reg re;
        reg [3:0] raddr;
        reg sleep;
        reg unsure;
        reg [15:0] word;
        integer mine;

        wait (loaded);
        rise = $realtime;
        last_rise = rise;
        we = WE;
        waddr = WADDR;
        data = D;
        re = RE;
        raddr = RADDR;
        sleep = SLEEP;

        // A change up to hold_ns after the edge still spoils the capture, so the cycle's operations wait for it.
        if (hold_ns > 0.0)
            #(hold_ns);
        if (violated(changed_we, rise)) we = 1'bx;
        if (violated(changed_waddr, rise)) waddr = 4'bx;
        if (violated(changed_d, rise)) data = 16'bx;
        if (violated(changed_re, rise)) re = 1'bx;
        if (violated(changed_raddr, rise)) raddr = 4'bx;
        if (violated(changed_sleep, rise)) sleep = 1'bx;

        // An unknown mode is charged at the larger of the two currents.
        if (sleep === 1'b0)
            standby_a = standby_supply_a;
        else if (sleep === 1'b1)
            standby_a = sleep_supply_a;
        else
            standby_a = sleep_supply_a > standby_supply_a ? sleep_supply_a : standby_supply_a;

        // The headers turn on only in the low phase after the edge that samples SLEEP low, so the wordlines and SE
        // of that cycle's access run from rails still charging.
        unsure = sleep !== 1'b0 || slept !== 1'b0;
        slept = sleep;
        if (sleep === 1'b1) begin
            re = 1'b0;
            we = 1'b0;
        end

        if (re !== 1'b0) begin
            if (unsure || re !== 1'b1 || ^raddr === 1'bx)
                word = 16'bx;
            else if (we !== 1'b0 && (^waddr === 1'bx || waddr == raddr))
                word = 16'bx;
            else
                word = rows[raddr];
            reads = reads + 1;
            mine = reads;
            fork
                read(rise, mine, word);
            join_none
        end

        if (we === 1'b1 && ^waddr !== 1'bx && !unsure)
            rows[waddr] = data;
        else if (we !== 1'b0)
            foreach (rows[row])
                if (^waddr === 1'bx || waddr == row)
                    rows[row] = 16'bx;
    end

    // read

    task automatic read(input real rise, input integer mine, input reg [15:0] word);
        real se;

        if (^TRIM === 1'bx) begin
            #(output_ns);
            if (mine == reads)
                Q = 16'bx;
        end else begin
            se = se_ns[TRIM];
            #(rise + se - $realtime);
            if (ended(rise)) begin
                if (mine == reads)
                    Q = 16'bx;
            end else begin
                fork
                    resolve(rise, mine, word, 1'b0, se);
                    resolve(rise, mine, word, 1'b1, se);
                join
            end
        end
    endtask

    // Settles the bits of word that store this value; bits already X stay X.
    task automatic resolve(input real rise, input integer mine, input reg [15:0] word, input bit stored, input real se);
        real drive;
        reg [15:0] mask;
        reg outcome;

        mask = 16'b0;
        for (integer bit_index = 0; bit_index < 16; bit_index++)
            mask[bit_index] = word[bit_index] === stored || (stored && word[bit_index] === 1'bx);
        if (mask != 16'b0) begin
            drive = overdrive(stored, bitline(stored, se) - VREF);
            if (drive > 0.0) begin
                #(decision(drive));
                outcome = ended(rise) ? 1'bx : stored;
            end else begin
                outcome = 1'bx;
            end

            #(output_ns);
            if (mine == reads)
                for (integer bit_index = 0; bit_index < 16; bit_index++)
                    if (mask[bit_index])
                        Q[bit_index] = word[bit_index] === 1'bx ? 1'bx : outcome;
        end
    endtask

endmodule
