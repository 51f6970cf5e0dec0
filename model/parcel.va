// PARCEL rail model

`include "constants.vams"
`include "disciplines.vams"

module parcel_rail(v2, vss);
    inout v2, vss;
    electrical v2, vss;
    electrical bypass;
    branch (v2, bypass) out_drop;

    // operating point of the instance
    (* type="instance" *) parameter real iin = 50e-6 from [0:inf);
    (* type="instance" *) parameter real code = 32 from [0:63];

    // mismatch of a draw: relative shift of V_R2 (PTAT pair and R2 mirrors), shift of |V_GS6| (M6 and M7)
    (* type="instance" *) parameter real ptat_mismatch = 0 from (-1:1);
    (* type="instance" *) parameter real shunt_mismatch = 0;

    // temperature of the fitted values
    parameter real tnom = 27;

    // R2: a fixed part plus code units of the rppd half step
    parameter real v_unit = 5e-3 from (0:inf);
    parameter real v_unit_tc1 = 0;
    parameter real v_unit_tc2 = 0;
    parameter real r2_fixed = 134 from (0:inf);
    parameter real r2_fixed_tc1 = 0;
    parameter real r2_fixed_tc2 = 0;

    // |V_GS6| with i_knee through M8
    parameter real vgs6 = 0.38 from (0:inf);
    parameter real vgs6_tc1 = 0;
    parameter real vgs6_tc2 = 0;

    // shunt output: M8 in weak inversion behind the loop gain, then a resistance
    parameter real i_knee = 10e-6 from (0:inf);
    parameter real v_slope = 1.5e-3 from (0:inf);
    parameter real v_slope_tc1 = 0;
    parameter real v_slope_tc2 = 0;
    parameter real r_out = 30 from [0:inf);
    parameter real r_out_tc1 = 0;
    parameter real r_out_tc2 = 0;

    // shunt's own current from V2
    parameter real i_own = 0.65e-6 from [0:inf);
    parameter real i_own_tc1 = 0;
    parameter real i_own_tc2 = 0;

    // series path: the limit, and its own current from V1 below the limit
    parameter real i_limit = 35e-6 from (0:inf);
    parameter real i_limit_tc1 = 0;
    parameter real i_limit_tc2 = 0;
    parameter real i_series_own = 0.1e-6 from [0:inf);
    parameter real i_series_own_tc1 = 0;
    parameter real i_series_own_tc2 = 0;
    parameter real i_bend = 50e-9 from (0:inf);

    real dt, v_r2, v_gs6, v_ref, slope, resistance, own, limit, series_own, available, excess, feed;

    analog begin
        dt = $temperature - `P_CELSIUS0 - tnom;

        // reference, V_ref = V_R2 + |V_GS6|
        v_r2 = v_unit * (1 + v_unit_tc1 * dt + v_unit_tc2 * dt * dt)
            * (r2_fixed * (1 + r2_fixed_tc1 * dt + r2_fixed_tc2 * dt * dt) + code) * (1 + ptat_mismatch);
        v_gs6 = vgs6 * (1 + vgs6_tc1 * dt + vgs6_tc2 * dt * dt) + shunt_mismatch;
        v_ref = v_r2 + v_gs6;

        // shunt: V2 = V_ref + v_slope ln(I_bypass / i_knee) + r_out I_bypass
        slope = v_slope * (1 + v_slope_tc1 * dt + v_slope_tc2 * dt * dt);
        resistance = r_out * (1 + r_out_tc1 * dt + r_out_tc2 * dt * dt);
        V(out_drop) <+ resistance * I(out_drop);
        I(bypass, vss) <+ i_knee * limexp((V(bypass, vss) - v_ref) / slope);
        own = i_own * (1 + i_own_tc1 * dt + i_own_tc2 * dt * dt);

        // series feed, the input less the series own current, bent smoothly into the limit
        limit = i_limit * (1 + i_limit_tc1 * dt + i_limit_tc2 * dt * dt);
        series_own = i_series_own * (1 + i_series_own_tc1 * dt + i_series_own_tc2 * dt * dt);
        available = iin > series_own ? iin - series_own : 0;
        excess = (available - limit) / i_bend;
        if (excess > 0)
            feed = limit - i_bend * ln(1 + exp(-excess));
        else
            feed = available - i_bend * ln(1 + exp(excess));

        I(v2, vss) <+ own - feed;
    end
endmodule
