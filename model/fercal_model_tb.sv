// fercal_seq around the real-number model: converts one input per frame and logs decisions and
// residues. With +forced=FILE the sequencer gets d1 to d11 of each frame from the file in
// place of the model's comparators, as the transistor runs of the stage have them, and with
// +stage_inputs=FILE each amplifying set starts from the given stage input (in volts, cycles
// 2 to 11 of each frame) in place of what it sampled. The model's
// parameters are read from fercal_model.params in the working folder, because Icarus cannot
// hand a string parameter down to an instance.
`timescale 1ns/1ps

module fercal_model_tb;

    localparam real HALF_NS = 1000.0 / 24.0;
    localparam int MAX_FRAMES = 65536;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic pd = 1'b1;
    logic model_hi, model_lo;
    logic forced_hi = 1'b0, forced_lo = 1'b0;
    logic use_forced = 1'b0;
    logic [22:0] ctl;
    logic frame;
    logic [23:0] decisions;
    logic decisions_valid;
    logic [3:0] wake_count;
    real vin = 0.0;

    real inputs [0:MAX_FRAMES-1];
    int forced [0:MAX_FRAMES-1][0:10];
    real stage_inputs [0:MAX_FRAMES-1][2:11];
    logic use_stage_inputs = 1'b0;
    int frames = 0;
    int frame_index = -1;
    int logged = 0;
    int decision_file, residue_file;

    fercal_seq sequencer (
        .clk             (clk),
        .rst_n           (rst_n),
        .pd              (pd),
        .cmp_hi          (use_forced ? forced_hi : model_hi),
        .cmp_lo          (use_forced ? forced_lo : model_lo),
        .wake_load       (1'b0),
        .wake_value      (4'd0),
        .ctl             (ctl),
        .frame           (frame),
        .decisions       (decisions),
        .decisions_valid (decisions_valid),
        .wake_count      (wake_count)
    );

    fercal_model #(.PARAMS("fercal_model.params")) model (
        .vin    (vin),
        .ctl    (ctl),
        .cmp_hi (model_hi),
        .cmp_lo (model_lo)
    );

    always #(HALF_NS) clk = ~clk;

    // inputs, forced decisions and logs
    initial begin
        string inputs_path, forced_path, path;
        int file, got, decision;
        real value;

        if (!$value$plusargs("inputs=%s", inputs_path))
            $fatal(1, "fercal_model_tb: no +inputs=FILE");
        file = $fopen(inputs_path, "r");
        if (file == 0)
            $fatal(1, "fercal_model_tb: cannot open %s", inputs_path);
        while ($fscanf(file, "%f", value) == 1) begin
            if (frames == MAX_FRAMES)
                $fatal(1, "fercal_model_tb: more than %0d inputs", MAX_FRAMES);
            inputs[frames] = value;
            frames = frames + 1;
        end
        $fclose(file);
        if (frames == 0)
            $fatal(1, "fercal_model_tb: %s holds no inputs", inputs_path);

        if ($value$plusargs("forced=%s", forced_path)) begin
            use_forced = 1'b1;
            file = $fopen(forced_path, "r");
            if (file == 0)
                $fatal(1, "fercal_model_tb: cannot open %s", forced_path);
            for (int n = 0; n < frames; n++)
                for (int k = 0; k < 11; k++) begin
                    got = $fscanf(file, "%d", decision);
                    forced[n][k] = decision;
                    if (got != 1 || decision < 0 || decision > 2)
                        $fatal(1, "fercal_model_tb: %s: need 11 decisions 0 to 2 per input",
                               forced_path);
                end
            $fclose(file);
        end

        if ($value$plusargs("stage_inputs=%s", path)) begin
            use_stage_inputs = 1'b1;
            file = $fopen(path, "r");
            if (file == 0)
                $fatal(1, "fercal_model_tb: cannot open %s", path);
            for (int n = 0; n < frames; n++)
                for (int k = 2; k <= 11; k++) begin
                    got = $fscanf(file, "%f", value);
                    stage_inputs[n][k] = value;
                    if (got != 1)
                        $fatal(1, "fercal_model_tb: %s: need 10 stage inputs per input", path);
                end
            $fclose(file);
        end

        if (!$value$plusargs("decisions=%s", path))
            path = "decisions.txt";
        decision_file = $fopen(path, "w");
        if (!$value$plusargs("residues=%s", path))
            path = "residues.txt";
        residue_file = $fopen(path, "w");
        $fdisplay(residue_file, "# frame cycle set decision residue_v");
    end

    // reset, then wake
    initial begin
        #(100.0) rst_n = 1'b1;
        #(100.0) pd = 1'b0;
    end

    // one input per frame, held through it
    always @(posedge frame) begin
        frame_index = frame_index + 1;
        vin = frame_index < frames ? 0.6 * inputs[frame_index] : 0.0;
    end

    // forced decision of this cycle, ready for the next rising edge
    always @(negedge clk)
        if (use_forced && frame_index >= 0 && frame_index < frames) begin
            int cycle, d;
            cycle = sequencer.cycle;
            d = cycle < 11 ? forced[frame_index][cycle] : 1;
            forced_hi = d == 2;
            forced_lo = d >= 1;
        end

    // stage input of the amplifying set, placed well inside its amplify phase
    always @(posedge clk)
        if (use_stage_inputs && frame_index >= 0 && frame_index < frames) begin
            #1.0;
            if (sequencer.cycle >= 2 && sequencer.cycle[0])
                model.held_a = stage_inputs[frame_index][sequencer.cycle];
            else if (sequencer.cycle >= 2)
                model.held_b = stage_inputs[frame_index][sequencer.cycle];
        end

    always @(model.residue_done)
        if (frame_index >= 0 && frame_index < frames)
            $fdisplay(residue_file, "%0d %0d %0d %0d %.9e", frame_index, sequencer.cycle,
                      model.residue_set, model.residue_decision, model.residue);

    always @(posedge clk)
        if (decisions_valid) begin
            for (int k = 0; k < 12; k++)
                $fwrite(decision_file, "%0d ", {1'b0, decisions[2*k]} + {1'b0, decisions[2*k+1]});
            $fwrite(decision_file, "\n");
            logged = logged + 1;
            if (logged == frames) begin
                $fclose(decision_file);
                $fclose(residue_file);
                $finish;
            end
        end

    initial begin
        #(1.0e9);
        $fatal(1, "fercal_model_tb: no end after 1 s of simulated time");
    end

endmodule
