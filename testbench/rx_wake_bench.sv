`timescale 1ns / 1ps

module rx_wake_bench;

    localparam real PERIOD = 250.0;
    localparam real HALF = PERIOD / 2.0;

    logic clk = 1'b0;
    logic en = 1'b0;
    logic clock_running = 1'b0;
    wire bias_en;
    wire quench;
    wire extinct;

    rx_wake dut (
        .clk    (clk),
        .en     (en),
        .bias_en(bias_en),
        .quench (quench),
        .extinct(extinct)
    );

    int failures = 0;
    string scenario = "start";

    // clock, stopped low between periods while clock_running is low
    initial forever begin
        wait (clock_running);
        #(HALF) clk = 1'b1;
        #(HALF) clk = 1'b0;
    end

    // reference model of the phase table: rising clk edges counted since en rose
    int edges = 0;
    logic expect_bias_en;
    logic expect_quench;
    logic expect_extinct;

    logic en_before = 1'b0;

    // en never changes at a clk edge, so each wake-up is one event or the other
    always @(posedge clk or posedge en or negedge en) begin
        if (en !== en_before) begin
            en_before = en;
            edges = 0;
        end else if (en) begin
            edges = edges + 1;
        end
    end

    always_comb begin
        expect_bias_en = en && edges >= 2;
        expect_quench  = !(en && edges >= 10 && (edges - 10) % 4 < 2);
        expect_extinct = !(en && edges >= 10 && (edges - 10) % 4 == 1);
    end

    function automatic void fail(string what);
        failures = failures + 1;
        $display("FAIL %0.3f ns [%s] %s", $realtime, scenario, what);
    endfunction

    function automatic void check(string where);
        if (bias_en !== expect_bias_en || quench !== expect_quench || extinct !== expect_extinct)
            fail($sformatf("%s: bias_en %b quench %b extinct %b, model %b %b %b after %0d edges",
                           where, bias_en, quench, extinct,
                           expect_bias_en, expect_quench, expect_extinct, edges));
    endfunction

    // outputs 50 ps after every input event and every 10 ns in between
    always @(clk or en) #0.05 check("after an input edge");
    initial forever #10 check("periodic");

    // output toggles against the model's, to catch glitches
    int toggles = 0;
    int expect_toggles = 0;
    always @(bias_en) toggles = toggles + 1;
    always @(quench) toggles = toggles + 1;
    always @(extinct) toggles = toggles + 1;
    always @(expect_bias_en) expect_toggles = expect_toggles + 1;
    always @(expect_quench) expect_toggles = expect_toggles + 1;
    always @(expect_extinct) expect_toggles = expect_toggles + 1;

    // gated clock: no edge while en is low, and one for every model edge after en rises
    int gated_edges = 0;
    logic gated_en_before = 1'b0;
    always @(posedge dut.gated_clk or posedge en or negedge en) begin
        if (en !== gated_en_before) begin
            gated_en_before = en;
            gated_edges = 0;
        end else begin
            gated_edges = gated_edges + 1;
            if (!en) fail("gated_clk rose with en low");
            if (clk !== 1'b1) fail("gated_clk rose without a clk edge");
        end
    end
    always @(posedge clk) #0.05 if (en && gated_edges != edges)
        fail($sformatf("%0d gated edges against %0d clk edges since en", gated_edges, edges));

    // event times against the phase table
    int bias_edge = 0;
    int settle_edge = 0;
    int window_edge = 0;
    logic event_en_before = 1'b0;
    always @(posedge bias_en or negedge quench or negedge extinct or posedge en or negedge en) begin
        if (en !== event_en_before) begin
            event_en_before = en;
            bias_edge = 0;
            settle_edge = 0;
            window_edge = 0;
        end
        if (bias_en && bias_edge == 0) bias_edge = edges;
        if (!quench && settle_edge == 0) settle_edge = edges;
        if (!extinct && window_edge == 0) window_edge = edges;
    end

    task automatic expect_first_events();
        if (bias_edge != 2) fail($sformatf("bias_en rose on clk edge %0d, not 2", bias_edge));
        if (settle_edge != 10) fail($sformatf("first settle on clk edge %0d, not 10", settle_edge));
        if (window_edge != 11) fail($sformatf("first window on clk edge %0d, not 11", window_edge));
    endtask

    task automatic start_clock();
        clock_running = 1'b1;
        @(posedge clk);
    endtask

    task automatic wait_edges(int count);
        repeat (count) @(posedge clk);
    endtask

    // en rises offset ns before a rising clk edge; the clock must be running
    task automatic raise_en_before_edge(real offset);
        @(posedge clk);
        #(PERIOD - offset) en = 1'b1;
    endtask

    task automatic power_down(int periods);
        en = 1'b0;
        #0.05;
        if (bias_en !== 1'b0 || quench !== 1'b1 || extinct !== 1'b1)
            fail($sformatf("outputs %b %b %b 50 ps after en fell", bias_en, quench, extinct));
        wait_edges(periods);
    endtask

    task automatic expect_toggles_match();
        if (toggles != expect_toggles)
            fail($sformatf("%0d output toggles against %0d in the model", toggles, expect_toggles));
        toggles = 0;
        expect_toggles = 0;
    endtask

    real offsets[] = '{0.5, 1.0, 2.0, 5.0, 20.0, 62.5, 124.5, 125.5, 130.0, 200.0, 249.0, 249.5};
    int fall_edges[] = '{0, 1, 2, 3, 5, 9, 10, 11, 12, 13, 14, 15, 16, 17, 30};
    real fall_delays[] = '{1.0, 60.0, 124.9, 125.1, 130.0, 249.0};

    initial begin
        // power-down from time zero with clk stopped, then running
        scenario = "power-down";
        #1;
        check("time zero");
        start_clock();
        wait_edges(20);
        if (gated_edges != 0) fail("gated_clk toggled in power-down");
        expect_toggles_match();

        // en rising at offsets to the clk edge outside the aperture
        foreach (offsets[i]) begin
            scenario = $sformatf("en rises %0.1f ns before an edge", offsets[i]);
            raise_en_before_edge(offsets[i]);
            wait_edges(30);
            expect_first_events();
            #30 power_down(3);
            expect_toggles_match();
        end

        // en rising just after an edge, which must not count
        scenario = "en rises 0.5 ns after an edge";
        @(posedge clk);
        #0.5 en = 1'b1;
        wait_edges(14);
        expect_first_events();
        #30 power_down(3);
        expect_toggles_match();

        // en falling in every phase, at points in both clk halves, then waking again
        foreach (fall_edges[i]) foreach (fall_delays[j]) begin
            scenario = $sformatf("en falls %0.1f ns after edge %0d", fall_delays[j], fall_edges[i]);
            raise_en_before_edge(20.0);
            wait_edges(fall_edges[i]);
            #(fall_delays[j]) power_down(2);
            scenario = $sformatf("wake after a fall %0.1f ns after edge %0d", fall_delays[j], fall_edges[i]);
            raise_en_before_edge(40.0);
            wait_edges(16);
            expect_first_events();
            #30 power_down(2);
            expect_toggles_match();
        end

        // en low for a few ns between two edges
        foreach (fall_edges[i]) begin
            scenario = $sformatf("en low 3 ns after edge %0d", fall_edges[i]);
            raise_en_before_edge(20.0);
            wait_edges(fall_edges[i]);
            #150 en = 1'b0;
            #3 en = 1'b1;
            wait_edges(16);
            expect_first_events();
            #30 power_down(2);
            expect_toggles_match();
        end

        // clk stopped low for 21 us in the window (calibration)
        scenario = "clk stopped in the window";
        raise_en_before_edge(20.0);
        wait_edges(11);
        #1;
        if (quench !== 1'b0 || extinct !== 1'b0) fail("not in the window at clk edge 11");
        clock_running = 1'b0;
        #(HALF + 1.0);
        repeat (2100) begin
            #10;
            if (quench !== 1'b0 || extinct !== 1'b0) fail("quench or extinct returned with clk stopped");
        end
        start_clock();
        #1;
        if (edges != 12 || quench !== 1'b1 || extinct !== 1'b1) fail("no extinction on the first edge after the stop");
        wait_edges(20);
        #30 power_down(2);
        expect_toggles_match();

        // clk stopped low for 2 us after every edge through the first two quench periods
        for (int stop = 1; stop <= 18; stop++) begin
            scenario = $sformatf("clk stopped after edge %0d", stop);
            raise_en_before_edge(20.0);
            wait_edges(stop);
            clock_running = 1'b0;
            #2000;
            start_clock();
            wait_edges(10);
            expect_first_events();
            #30 power_down(2);
            expect_toggles_match();
        end

        // en falling while clk is stopped, then clk running in power-down
        scenario = "en falls with clk stopped";
        raise_en_before_edge(20.0);
        wait_edges(11);
        clock_running = 1'b0;
        #1000;
        power_down(0);
        #1000;
        start_clock();
        wait_edges(20);
        if (gated_edges != 0) fail("gated_clk toggled in power-down after a stop");
        expect_toggles_match();

        // a long run of quench periods
        scenario = "200 quench periods";
        raise_en_before_edge(20.0);
        wait_edges(810);
        expect_first_events();
        #30 power_down(2);
        expect_toggles_match();

        #1;
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
