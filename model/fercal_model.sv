// Real-number model of the fercal sampler, residue stage and comparators.
// Set A samples VIN in clock 0, and in every later clock one set amplifies what it holds while
// the other tracks OUT. Each residue is read from a table of transistor residues for its set
// (first cycle, A or B) and decision. The comparators decide on VIN or OUT when their clock
// rises, and noise is drawn from a fixed seed: input kT/C, per-cycle thermal noise, and the
// NMOS-gate refresh offset, drawn at each refresh and held through the conversion.
`timescale 1ns/1ps

module fercal_model #(
    parameter string PARAMS = ""
) (
    input  real         vin,
    input  logic [22:0] ctl,
    output logic        cmp_hi,
    output logic        cmp_lo
);

    localparam int FIRST = 0, SET_A = 1, SET_B = 2;
    localparam int MAX_POINTS = 257;
    localparam real BOLTZMANN = 1.380649e-23;
    localparam real DAC_STEP_V = 0.3;

    // control lines
    localparam int A_VIN = 1, A_OUT = 3, A_SUM = 5, B_OUT = 10, B_SUM = 12;
    localparam int RESET = 16, CMP_VIN = 17, CMP_OUT = 18, CMP_CLK = 19, INIT = 20, ENABLE = 22;

    // parameters from the file
    real temperature_k;
    real track_tau_ns;
    real input_noise_v;
    real cycle_noise_v;
    real refresh_gate_cap_f;
    real refresh_sensitivity [0:2];
    real threshold_hi_v;
    real threshold_lo_v;
    integer seed;
    real table_start [0:2][0:2];
    real table_step [0:2][0:2];
    int  table_count [0:2][0:2];
    real table_value [0:2][0:2][0:MAX_POINTS-1];

    // state
    real  held_a, held_b;
    logic a_holds_input;
    real  out;
    real  refresh_offset_v;
    real  track_start_v;
    real  track_from_ns;
    real  dac_a_v;
    logic [22:0] seen;

    // last residue and sample, for testbenches
    real  residue;
    int   residue_set;
    int   residue_decision;
    real  sample;
    event residue_done;

    function automatic real gauss();
        real u1, u2;
        u1 = (($random(seed) & 32'h7fffffff) + 0.5) / 2147483648.0;
        u2 = (($random(seed) & 32'h7fffffff) + 0.5) / 2147483648.0;
        return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * 3.14159265358979 * u2);
    endfunction

    // residue table, linear between points and beyond both ends
    function automatic real lookup(int set, int decision, real x);
        real position;
        int index;
        position = (x - table_start[set][decision]) / table_step[set][decision];
        index = $floor(position);
        if (index > table_count[set][decision] - 2)
            index = table_count[set][decision] - 2;
        if (index < 0)
            index = 0;
        return table_value[set][decision][index] + (position - index)
            * (table_value[set][decision][index + 1] - table_value[set][decision][index]);
    endfunction

    // sub-DAC one-hot {lo, mid, hi} to decision
    function automatic int dac_decision(logic [2:0] dac);
        case (dac)
            3'b100:  return 0;
            3'b010:  return 1;
            3'b001:  return 2;
            default: return -1;
        endcase
    endfunction

    // Lines are "name = value". Table entries are named residue_SET_dD_FIELD, with SET one of
    // first, a and b, and FIELD start, step, points or a point index.
    task automatic read_parameters();
        int file, set, decision, index, got;
        string line, name, field, spaced, set_name;
        real value;
        int known;

        for (int s = 0; s < 3; s++)
            for (int d = 0; d < 3; d++)
                table_count[s][d] = 0;
        known = 0;

        if (PARAMS == "")
            $fatal(1, "fercal_model: no parameter file given (PARAMS)");
        file = $fopen(PARAMS, "r");
        if (file == 0)
            $fatal(1, "fercal_model: cannot open parameter file %s", PARAMS);

        while ($fgets(line, file)) begin
            if (line.len() < 3 || line[0] == "#")
                continue;
            got = $sscanf(line, "%s = %f", name, value);
            if (got != 2)
                $fatal(1, "fercal_model: %s: cannot read the line '%s'", PARAMS, line);

            if (name.len() > 8 && name.substr(0, 7) == "residue_") begin
                // residue_SET_dD_FIELD
                spaced = name.substr(8, name.len() - 1);
                got = 0;
                for (int i = 0; i < spaced.len() && got == 0; i++)
                    if (spaced[i] == "_")
                        got = i;
                set_name = "";
                if (got > 0)
                    set_name = spaced.substr(0, got - 1);
                spaced = spaced.substr(got + 1, spaced.len() - 1);
                decision = spaced.len() > 3 && spaced[0] == "d" && spaced[2] == "_"
                    ? spaced[1] - "0" : -1;
                field = spaced.substr(3, spaced.len() - 1);
                set = -1;
                if (set_name == "first")
                    set = FIRST;
                else if (set_name == "a")
                    set = SET_A;
                else if (set_name == "b")
                    set = SET_B;
                if (set < 0 || decision < 0 || decision > 2)
                    $fatal(1, "fercal_model: %s: bad table entry %s", PARAMS, name);
                if (field == "start")
                    table_start[set][decision] = value;
                else if (field == "step")
                    table_step[set][decision] = value;
                else if (field == "points")
                    table_count[set][decision] = $rtoi(value);
                else begin
                    index = field.atoi();
                    if (index < 0 || index >= MAX_POINTS || field[0] < "0" || field[0] > "9")
                        $fatal(1, "fercal_model: %s: bad table entry %s", PARAMS, name);
                    table_value[set][decision][index] = value;
                end
                continue;
            end

            known = known + 1;
            if (name == "temperature_k")
                temperature_k = value;
            else if (name == "track_tau_ns")
                track_tau_ns = value;
            else if (name == "input_noise_v")
                input_noise_v = value;
            else if (name == "cycle_noise_v")
                cycle_noise_v = value;
            else if (name == "refresh_gate_cap_f")
                refresh_gate_cap_f = value;
            else if (name == "refresh_sensitivity_first")
                refresh_sensitivity[FIRST] = value;
            else if (name == "refresh_sensitivity_a")
                refresh_sensitivity[SET_A] = value;
            else if (name == "refresh_sensitivity_b")
                refresh_sensitivity[SET_B] = value;
            else if (name == "threshold_hi_v")
                threshold_hi_v = value;
            else if (name == "threshold_lo_v")
                threshold_lo_v = value;
            else if (name == "noise_seed")
                seed = $rtoi(value);
            else
                $fatal(1, "fercal_model: %s: unknown parameter %s", PARAMS, name);
        end
        $fclose(file);

        if (known != 11)
            $fatal(1, "fercal_model: %s: %0d of the 11 scalar parameters given", PARAMS, known);
        for (int s = 0; s < 3; s++)
            for (int d = 0; d < 3; d++)
                if (table_count[s][d] < 2 || table_count[s][d] > MAX_POINTS
                        || !(table_step[s][d] > 0.0))
                    $fatal(1, "fercal_model: %s: table %0d, decision %0d is missing or empty",
                           PARAMS, s, d);
        if (temperature_k <= 0.0 || refresh_gate_cap_f <= 0.0 || track_tau_ns <= 0.0)
            $fatal(1, "fercal_model: %s: temperature, gate capacitance and tau must be positive",
                   PARAMS);
    endtask

    initial begin
        read_parameters();
        held_a = 0.0;
        held_b = 0.0;
        a_holds_input = 1'b0;
        out = 0.0;
        residue = 0.0;
        refresh_offset_v = 0.0;
        track_start_v = 0.0;
        track_from_ns = 0.0;
        dac_a_v = 0.0;
        seen = '0;
        cmp_hi = 1'b0;
        cmp_lo = 1'b0;
    end

    function automatic logic rose(int line);
        return seen[line] !== 1'b1 && ctl[line] === 1'b1;
    endfunction

    function automatic logic fell(int line);
        return seen[line] === 1'b1 && ctl[line] !== 1'b1;
    endfunction

    // amplify phase ends: residue of the amplifying set
    task automatic amplify(int set, logic [2:0] dac, real held);
        int decision;
        decision = dac_decision(dac);
        if (decision < 0) begin
            $error("fercal_model: sub-DAC code %b is not one-hot at %t", dac, $realtime);
            decision = 1;
        end
        residue = lookup(set, decision, held) + refresh_sensitivity[set] * refresh_offset_v
            + cycle_noise_v * gauss();
        residue_set = set;
        residue_decision = decision;
        out = residue;
        -> residue_done;
    endtask

    // Every line of ctl can change in the same time step, in several delta cycles. The edges are
    // taken 1 ps later, all at once, so that they can be handled in a fixed order: the residue,
    // then the samples, then the comparators, then the reset.
    always @(ctl) begin
        #0.001;

        // residue
        if (fell(A_SUM)) begin
            amplify(a_holds_input ? FIRST : SET_A, seen[8:6], held_a);
            dac_a_v = (residue_decision - 1) * DAC_STEP_V;
        end
        if (fell(B_SUM))
            amplify(SET_B, seen[15:13], held_b);

        // samples
        if (rose(A_VIN)) begin
            track_start_v = dac_a_v;
            track_from_ns = $realtime;
        end
        if (fell(A_VIN)) begin
            sample = vin + (track_start_v - vin) * $exp(-($realtime - track_from_ns) / track_tau_ns)
                + input_noise_v * gauss();
            held_a = sample;
            a_holds_input = 1'b1;
        end
        if (fell(A_OUT)) begin
            held_a = out;
            a_holds_input = 1'b0;
        end
        if (fell(B_OUT))
            held_b = out;

        // comparators
        if (rose(CMP_CLK)) begin
            real input_v;
            input_v = ctl[CMP_VIN] === 1'b1 ? vin : ctl[CMP_OUT] === 1'b1 ? out : 0.0;
            cmp_hi = input_v > threshold_hi_v;
            cmp_lo = input_v > threshold_lo_v;
        end

        // reset and refresh
        if (ctl[RESET] === 1'b1 || ctl[ENABLE] !== 1'b1)
            out = 0.0;
        if (rose(INIT))
            refresh_offset_v = $sqrt(2.0 * BOLTZMANN * temperature_k / refresh_gate_cap_f) * gauss();

        seen = ctl;
    end

endmodule
