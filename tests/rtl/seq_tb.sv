// Sequencer testbench: mode order, durations, break-before-make edges, and requests in every mode.
`timescale 1ns / 1ps

module seq_tb;

  logic clk = 1'b0, rst_n, wake = 1'b0, stim_req = 1'b0;
  logic en_bias, en_amp, init, hold, fast, dis, stim_en, stim_ph, ready;
  int failures = 0;

  seq dut (.*);

  always #5000 clk = ~clk;  // 100 kHz

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %0t ns: %s (mode %s)", $time, what, dut.mode.name());
  endtask

  // Invariants on every cycle out of reset
  logic en_amp_last, init_last, hold_last, dis_last, stim_en_last;
  bit in_reset = 1'b1;
  always @(posedge clk) begin
    #1;
    if (!rst_n) in_reset = 1'b1;
    else if (in_reset) in_reset = 1'b0;
    else begin
    if ((^{en_bias, en_amp, init, hold, fast, dis, stim_en, stim_ph, ready}) === 1'bx)
      fail($sformatf("unknown output: %b", {en_bias, en_amp, init, hold, fast, dis, stim_en, stim_ph, ready}));
    if (en_amp_last && !en_amp && !hold_last) fail("en_amp fell before hold was asserted");
    if (hold_last && !hold && dis_last) fail("hold released in the cycle that dis fell");
    if (stim_en && (en_amp || dis)) fail("stim_en with en_amp or dis");
    if (!stim_en_last && stim_en && !hold_last) fail("stim_en rose without hold");
    if ((en_amp && !en_amp_last || dis && !dis_last) && stim_en_last) fail("en_amp or dis rose with stim_en");
    if (dis && !hold) fail("dis without hold");
    if (init && (hold || dis || stim_en || !en_amp)) fail("init outside the amplifier's own loop");
    if (init_last && (hold && !hold_last || dis && !dis_last)) fail("hold or dis rose in the cycle that init fell");
    if (ready != (dut.mode == dut.RECORD)) fail("ready outside RECORD");
    if (!en_bias && (en_amp || fast || dis || stim_en)) fail("block enabled without bias");
    end
    en_amp_last = en_amp;
    init_last = init;
    hold_last = hold;
    dis_last = dis;
    stim_en_last = stim_en;
  end

  task automatic cycles(input int n);
    repeat (n) @(posedge clk);
    #1;
  endtask

  task automatic wait_mode(input string name, input int limit);
    int n = 0;
    while (dut.mode.name() != name && n < limit) begin
      cycles(1);
      n++;
    end
    if (dut.mode.name() != name) fail($sformatf("never reached %s within %0d cycles", name, limit));
  endtask

  // Length of the mode now entered, in cycles
  task automatic expect_length(input string name, input int length);
    int n = 0;
    wait_mode(name, 200);
    while (dut.mode.name() == name && n < 1000) begin
      cycles(1);
      n++;
    end
    if (n != length) fail($sformatf("%s lasted %0d cycles, expected %0d", name, n, length));
  endtask

  task automatic reset();
    rst_n = 1'b0;
    wake = 1'b0;
    stim_req = 1'b0;
    #20000;
    rst_n = 1'b1;
    cycles(2);
  endtask

  task automatic pulse_request();
    stim_req = 1'b1;
    cycles(3);
    stim_req = 1'b0;
  endtask

  // From reset, a wake request and, if asked, a pulse from RECORD
  task automatic start(input bit with_pulse);
    reset();
    wake = 1'b1;
    if (with_pulse) begin
      wait_mode("RECORD", 200);
      pulse_request();
    end
  endtask

  // A wake that falls in the named mode must end in OFF, and a pulse that has started must first run
  // through DISCHARGE and SETTLE.
  task automatic wake_falls_in(input string name, input bit with_pulse);
    bit seen_discharge = 0, seen_settle = 0;
    int n = 0;
    start(with_pulse);
    wait_mode(name, 400);
    wake = 1'b0;
    while (dut.mode != dut.OFF && n < 400) begin
      if (dut.mode == dut.DISCHARGE_END) seen_discharge = 1;
      if (dut.mode == dut.SETTLE && (seen_discharge || !with_pulse)) seen_settle = 1;
      cycles(1);
      n++;
    end
    if (dut.mode != dut.OFF) fail($sformatf("wake fell in %s and OFF was never reached", name));
    if (with_pulse && !(seen_discharge && seen_settle))
      fail($sformatf("wake fell in %s and OFF came before DISCHARGE and SETTLE ended", name));
    cycles(10);
    if (dut.mode != dut.OFF || en_bias) fail($sformatf("not parked in OFF after wake fell in %s", name));
  endtask

  // A reset in the named mode must give OFF's outputs at once, with no unknown, and the next wake-up must
  // run from BIAS through INIT into RECORD.
  task automatic reset_in(input string name, input bit with_pulse, input bit wake_drop);
    start(with_pulse);
    if (wake_drop) begin
      wait_mode("RECORD", 200);
      wake = 1'b0;
    end
    wait_mode(name, 400);
    #2500 rst_n = 1'b0;
    #1;
    if ((^{en_bias, en_amp, init, hold, fast, dis, stim_en, stim_ph, ready}) === 1'bx)
      fail($sformatf("unknown output after a reset in %s", name));
    if ({en_bias, en_amp, init, hold, fast, dis, stim_en, stim_ph, ready} !== 9'b000100000)
      fail($sformatf("a reset in %s did not give OFF's outputs at once", name));
    #20000;
    rst_n = 1'b1;
    wake = 1'b1;
    wait_mode("BIAS", 10);
    wait_mode("INIT", 10);
    wait_mode("RECORD", 200);
    if (!ready) fail($sformatf("no RECORD after a reset in %s", name));
  endtask

  initial begin
    // reset values, with rst_n going from unknown to low. Verilator has no unknown, so there rst_n
    // starts high to give the asynchronous reset an edge.
`ifdef VERILATOR
    rst_n = 1'b1;
`endif
    #1 rst_n = 1'b0;
    #1;
    if ((^{en_bias, en_amp, init, hold, fast, dis, stim_en, stim_ph, ready}) === 1'bx)
      fail($sformatf("unknown in reset: %b", {en_bias, en_amp, init, hold, fast, dis, stim_en, stim_ph, ready}));
    if ({en_bias, en_amp, init, hold, fast, dis, stim_en, ready} !== 8'b00010000) fail("reset is not OFF");

    // wake-up order and durations
    reset();
    wake = 1'b1;
    expect_length("BIAS", 5);
    if (dut.mode != dut.INIT) fail("BIAS not followed by INIT");
    expect_length("INIT", 15);
    expect_length("INIT_END", 1);
    if (dut.mode != dut.RESTORE) fail("INIT_END not followed by RESTORE");
    expect_length("RESTORE", 30);
    expect_length("RESTORE_END", 1);
    expect_length("SETTLE", 20);
    if (!ready) fail("not ready after SETTLE");

    // pulse order and durations
    pulse_request();
    expect_length("STIM_START", 1);
    expect_length("STIM_POS", 25);
    expect_length("STIM_NEG", 25);
    expect_length("STIM_END", 1);
    expect_length("DISCHARGE", 50);
    expect_length("DISCHARGE_END", 1);
    expect_length("SETTLE", 20);
    if (!ready) fail("not ready after the pulse");

    // a pulse request outside RECORD is dropped
    reset();
    pulse_request();
    cycles(5);
    if (dut.mode != dut.OFF) fail("pulse request in OFF left OFF");
    wake = 1'b1;
    wait_mode("RESTORE", 40);
    pulse_request();
    wait_mode("RECORD", 200);
    cycles(60);
    if (dut.mode != dut.RECORD) fail("pulse request in RESTORE was acted on later");

    // wake falling in every mode
    wake_falls_in("BIAS", 0);
    wake_falls_in("INIT", 0);
    wake_falls_in("INIT_END", 0);
    wake_falls_in("RESTORE", 0);
    wake_falls_in("RESTORE_END", 0);
    wake_falls_in("SETTLE", 0);
    wake_falls_in("RECORD", 0);
    wake_falls_in("STIM_START", 1);
    wake_falls_in("STIM_POS", 1);
    wake_falls_in("STIM_NEG", 1);
    wake_falls_in("STIM_END", 1);
    wake_falls_in("DISCHARGE", 1);
    wake_falls_in("DISCHARGE_END", 1);

    // reset in every mode
    reset_in("BIAS", 0, 0);
    reset_in("INIT", 0, 0);
    reset_in("INIT_END", 0, 0);
    reset_in("RESTORE", 0, 0);
    reset_in("RESTORE_END", 0, 0);
    reset_in("SETTLE", 0, 0);
    reset_in("RECORD", 0, 0);
    reset_in("OFF_START", 0, 1);
    reset_in("STIM_START", 1, 0);
    reset_in("STIM_POS", 1, 0);
    reset_in("STIM_NEG", 1, 0);
    reset_in("STIM_END", 1, 0);
    reset_in("DISCHARGE", 1, 0);
    reset_in("DISCHARGE_END", 1, 0);

    // short wake request: the sequence runs to the end of SETTLE, then powers down
    reset();
    wake = 1'b1;
    cycles(3);
    wake = 1'b0;
    wait_mode("OFF_START", 100);
    wait_mode("OFF", 5);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
