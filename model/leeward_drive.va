// ------------------------------------------------------------------------------
// leeward_drive.va   behavioural model of the level-shifting driver
// ------------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

// Every block is a chain of RC sections between tanh stages. Internal nodes
// hold a logic level from 0 to 1. A section fed by a step crosses 0.5 after
// ln2 times its time constant, so a block of two sections takes its bench's
// 50 % delay as 2 ln2 tau.

`define SLICE(x)        (0.5 * (1.0 + tanh(gain * ((x) - 0.5))))
`define SLICE_V(v, top) (0.5 * (1.0 + tanh(gain * ((v) - 0.5 * (top)))))
`define TAU(target, node, rise, fall) \
    ((fall) + ((rise) - (fall)) * `SLICE(0.5 + (target) - V(node)))
`define SECTION(node, target, rise, fall) \
    I(node) <+ unit * ddt(V(node)); \
    I(node) <+ unit * (V(node) - (target)) / `TAU(target, node, rise, fall);

module leeward_drive(din, test_en, pad, ret, vddl, vddh, vss);

inout din, test_en, pad, ret, vddl, vddh, vss;
electrical din, test_en, pad, ret, vddl, vddh, vss;
electrical pre_a, pre_b, loop_a, loop_b, shifter_a, shifter_b, stage_a, stage_b, return_a, return_b;

// ------------------------------------------------------------------------------
// Parameters
// ------------------------------------------------------------------------------
// Names follow the block benches of the model bench. The defaults are its fit
// at tt (signoff sim of the model bench on commit 39c83aa), for use without a
// card. Delays run from 50 % to 50 %.

// predriver, din and ret to the shifter input that rises
parameter real pre_tplh       = 155e-12  from (0:inf);
parameter real pre_tphl       = 137e-12  from (0:inf);
parameter real loop_tplh      = 243e-12  from (0:inf);
parameter real loop_tphl      = 229e-12  from (0:inf);

// level shifter, rising out (pad rise) and rising out_n (pad fall)
parameter real shifter_tplh   = 247e-12  from (0:inf);
parameter real shifter_tplh_n = 251e-12  from (0:inf);

// output stage, rising shifter output to pad at the bench load
parameter real stage_tplh     = 327e-12  from (0:inf);
parameter real stage_tphl     = 346e-12  from (0:inf);
parameter real stage_r_up     = 87.1     from (0:inf);
parameter real stage_r_dn     = 80.4     from (0:inf);
parameter real stage_c_pad    = 203e-15  from [0:inf);
parameter real stage_c_load   = 1e-12    from (0:inf);

// return buffer, pad to ret at the bench load
parameter real return_tplh    = 140e-12  from (0:inf);
parameter real return_tphl    = 257e-12  from (0:inf);
parameter real return_r_up    = 1310     from (0:inf);
parameter real return_r_dn    = 615      from (0:inf);
parameter real return_c_out   = 32.7e-15 from [0:inf);
parameter real return_c_load  = 0        from [0:inf);

// tanh stage gain, per unit of level or per volt
parameter real gain           = 40       from (0:inf);

// scale of the internal sections, current per unit of level and time
parameter real unit           = 1e-12    from (0:inf);

real ln2;
real pre_rise, pre_fall, loop_rise, loop_fall;
real shifter_rise, shifter_fall, stage_rise, stage_fall, return_rise, return_fall;
real data, loopback, test, select, shifted, gate, sensed, restore;

analog begin
    ln2 = ln(2.0);

    // ------------------------------------------------------------------------------
    // Predriver
    // ------------------------------------------------------------------------------

    pre_rise  = pre_tplh  / (2 * ln2);
    pre_fall  = pre_tphl  / (2 * ln2);
    loop_rise = loop_tplh / (2 * ln2);
    loop_fall = loop_tphl / (2 * ln2);

    data     = `SLICE_V(V(din, vss), V(vddl, vss));
    loopback = 1.0 - `SLICE_V(V(ret, vss), V(vddl, vss));
    test     = `SLICE_V(V(test_en, vss), V(vddl, vss));

    `SECTION(pre_a, data, pre_rise, pre_fall)
    `SECTION(pre_b, `SLICE(V(pre_a)), pre_rise, pre_fall)
    `SECTION(loop_a, loopback, loop_rise, loop_fall)
    `SECTION(loop_b, `SLICE(V(loop_a)), loop_rise, loop_fall)

    select = (1.0 - test) * `SLICE(V(pre_b)) + test * `SLICE(V(loop_b));

    // ------------------------------------------------------------------------------
    // Level shifter
    // ------------------------------------------------------------------------------

    shifter_rise = shifter_tplh   / (2 * ln2);
    shifter_fall = shifter_tplh_n / (2 * ln2);

    `SECTION(shifter_a, `SLICE(select), shifter_rise, shifter_fall)
    `SECTION(shifter_b, `SLICE(V(shifter_a)), shifter_rise, shifter_fall)

    shifted = `SLICE(V(shifter_b));

    // ------------------------------------------------------------------------------
    // Output stage
    // ------------------------------------------------------------------------------
    // The gate chain takes what the pad's own RC leaves of the bench delay.

    stage_rise = (stage_tplh - ln2 * stage_r_up * (stage_c_load + stage_c_pad)) / (2 * ln2);
    stage_fall = (stage_tphl - ln2 * stage_r_dn * (stage_c_load + stage_c_pad)) / (2 * ln2);

    `SECTION(stage_a, shifted, stage_rise, stage_fall)
    `SECTION(stage_b, `SLICE(V(stage_a)), stage_rise, stage_fall)

    gate = `SLICE(V(stage_b));

    I(vddh, pad) <+ gate * V(vddh, pad) / stage_r_up;
    I(pad, vss)  <+ (1.0 - gate) * V(pad, vss) / stage_r_dn;
    I(pad, vss)  <+ ddt(stage_c_pad * V(pad, vss));

    // ------------------------------------------------------------------------------
    // Return buffer
    // ------------------------------------------------------------------------------

    return_rise = (return_tplh - ln2 * return_r_up * (return_c_load + return_c_out)) / (2 * ln2);
    return_fall = (return_tphl - ln2 * return_r_dn * (return_c_load + return_c_out)) / (2 * ln2);

    sensed = `SLICE_V(V(pad, vss), V(vddh, vss));

    `SECTION(return_a, sensed, return_rise, return_fall)
    `SECTION(return_b, `SLICE(V(return_a)), return_rise, return_fall)

    restore = `SLICE(V(return_b));

    I(vddl, ret) <+ restore * V(vddl, ret) / return_r_up;
    I(ret, vss)  <+ (1.0 - restore) * V(ret, vss) / return_r_dn;
    I(ret, vss)  <+ ddt(return_c_out * V(ret, vss));
end

endmodule
