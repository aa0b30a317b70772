// Real-number model of the ramp_adc analog top, with the ports of the transistor
// netlist. RAMP starts from the pedestal when RAMP_EN rises and charges at
// I(V) / C(V), both read from tables of transistor runs at one corner. The
// comparator decides when RAMP passes VIN plus the offset of the present swap
// state and a Gaussian noise sample, and COMP follows after a lag taken from a
// table against slope and common mode. The time to reach every RAMP level is
// integrated once, when the tables are read, so a conversion costs a few events.
// The noise of a decision has three parts: the comparator's and the reset kT/C,
// drawn anew each half, and the ramp current's noise integrated up to the trip.
// The ramp's part is mostly 1/f and changes little in the 100 us between the
// halves, so one draw of it serves both halves of a conversion. +noiseless
// turns every part off.

`timescale 1ns / 1ps

module ramp_adc_model (
    input  real  vin,
    input  real  vref,
    input  logic swap,
    input  logic ramp_rst,
    input  logic ped_en,
    input  logic ramp_en,
    input  logic test,
    output logic comp
);

    // Table sizes
    localparam int MAX_POINTS = 512;
    localparam int MAX_ROWS = 16;
    localparam int MAX_LEVELS = 8;

    // Arrival-time grid, from below the pedestal to the top of the count window
    localparam real GRID_LOW = -0.05;
    localparam real GRID_STEP = 1.0e-3;
    localparam int GRID_POINTS = 2301;

    // The tables are taken with VREF at 1.2 V, and the ramp current scales with it.
    localparam real VREF_TABLES = 1.2;

    // Curves against RAMP: the ramp current per mode (0 normal, 1 test), then the
    // rms of the ramp's own noise per mode
    localparam int CURRENT = 0;
    localparam int RAMP_NOISE = 2;
    real curve_level [0:3][0:MAX_POINTS-1];
    real curve_value [0:3][0:MAX_POINTS-1];
    int  curve_points [0:3];

    // RAMP capacitance against RAMP, per mode, swap state and VIN row
    real row_vin [0:MAX_ROWS-1];
    int  rows;
    real capacitance_level [0:1][0:1][0:MAX_ROWS-1][0:MAX_POINTS-1];
    real capacitance_value [0:1][0:1][0:MAX_ROWS-1][0:MAX_POINTS-1];
    int  capacitance_points [0:1][0:1][0:MAX_ROWS-1];

    // Time from GRID_LOW to each grid level, ns, per mode, swap state and VIN row
    real arrival [0:1][0:1][0:MAX_ROWS-1][0:GRID_POINTS-1];

    // Comparator: static offset against VIN, lag against VIN and slope
    real offset_vin [0:1][0:MAX_LEVELS-1];
    real offset_value [0:1][0:MAX_LEVELS-1];
    int  offset_points [0:1];
    real lag_vin [0:MAX_LEVELS-1];
    real lag_slope [0:MAX_LEVELS-1];
    int  lag_vins;
    int  lag_slopes;
    real lag_value [0:1][0:MAX_LEVELS-1][0:MAX_LEVELS-1];
    real noise_rms;

    // Reset kT/C
    real reset_rms;
    bit  noiseless;

    // Ramp level at release, per mode
    real start_level [0:1];

    // State of the analog part
    real  ramp_level;
    real  noise_sample;
    real  ramp_draw;
    logic ramp_above;
    int   seed;
    int   mode;
    int   state;

    assign mode = test ? 1 : 0;
    assign state = swap ? 1 : 0;
    assign comp = ramp_above ^ swap;

    // Table lookups
    function automatic real blend(input real x, input real x0, input real x1,
                                  input real y0, input real y1);
        if (x1 == x0) return y0;
        return y0 + (y1 - y0) * (x - x0) / (x1 - x0);
    endfunction

    function automatic real curve(input int t, input real level);
        int low, high, middle;
        low = 0;
        high = curve_points[t] - 1;
        if (level <= curve_level[t][low]) return curve_value[t][low];
        if (level >= curve_level[t][high]) return curve_value[t][high];
        while (high - low > 1) begin
            middle = (low + high) / 2;
            if (curve_level[t][middle] <= level) low = middle;
            else high = middle;
        end
        return blend(level, curve_level[t][low], curve_level[t][high],
                     curve_value[t][low], curve_value[t][high]);
    endfunction

    function automatic real ramp_current(input int m, input real level);
        return curve(CURRENT + m, level);
    endfunction

    // Tables without the ramp's noise leave it out
    function automatic real ramp_noise(input int m, input real level);
        if (curve_points[RAMP_NOISE + m] == 0) return 0.0;
        return curve(RAMP_NOISE + m, level);
    endfunction

    // Each row ends at its trip, and its last value is held above it.
    function automatic real ramp_capacitance(input int m, input int s, input int row,
                                             input real level);
        int low, high, middle;
        low = 0;
        high = capacitance_points[m][s][row] - 1;
        if (level <= capacitance_level[m][s][row][low]) return capacitance_value[m][s][row][low];
        if (level >= capacitance_level[m][s][row][high]) return capacitance_value[m][s][row][high];
        while (high - low > 1) begin
            middle = (low + high) / 2;
            if (capacitance_level[m][s][row][middle] <= level) low = middle;
            else high = middle;
        end
        return blend(level, capacitance_level[m][s][row][low], capacitance_level[m][s][row][high],
                     capacitance_value[m][s][row][low], capacitance_value[m][s][row][high]);
    endfunction

    function automatic real arrival_in_row(input int m, input int s, input int row,
                                           input real level);
        real position;
        int  k;
        position = (level - GRID_LOW) / GRID_STEP;
        if (position <= 0.0) return arrival[m][s][row][0];
        if (position >= GRID_POINTS - 1) return arrival[m][s][row][GRID_POINTS-1];
        k = $rtoi(position);
        return blend(position, k, k + 1, arrival[m][s][row][k], arrival[m][s][row][k+1]);
    endfunction

    // Capacitance rows below and above a VIN level
    function automatic int row_below(input real input_level);
        int row;
        row = 0;
        while (row < rows - 2 && row_vin[row + 1] <= input_level) row++;
        return row;
    endfunction

    // Time for RAMP to go from one level to another, ns, VIN on the other input
    function automatic real ramp_time(input int m, input int s, input real input_level,
                                      input real from_level, input real to_level);
        int  row;
        real low_row, high_row;
        row = row_below(input_level);
        low_row = arrival_in_row(m, s, row, to_level) - arrival_in_row(m, s, row, from_level);
        if (rows == 1) return low_row;
        high_row = arrival_in_row(m, s, row + 1, to_level) - arrival_in_row(m, s, row + 1, from_level);
        if (input_level <= row_vin[0]) return low_row;
        if (input_level >= row_vin[rows - 1]) return high_row;
        return blend(input_level, row_vin[row], row_vin[row + 1], low_row, high_row);
    endfunction

    function automatic real comparator_offset(input int s, input real input_level);
        int k;
        if (input_level <= offset_vin[s][0]) return offset_value[s][0];
        k = 0;
        while (k < offset_points[s] - 2 && offset_vin[s][k + 1] < input_level) k++;
        if (input_level >= offset_vin[s][offset_points[s] - 1]) return offset_value[s][offset_points[s] - 1];
        return blend(input_level, offset_vin[s][k], offset_vin[s][k + 1],
                     offset_value[s][k], offset_value[s][k + 1]);
    endfunction

    // Lag in ns, linear in VIN and in the logarithm of the slope, held at the ends
    function automatic real comparator_lag(input int s, input real input_level, input real slope);
        int  i, j;
        real x, y, low_slope, high_slope;
        x = input_level;
        if (x < lag_vin[0]) x = lag_vin[0];
        if (x > lag_vin[lag_vins - 1]) x = lag_vin[lag_vins - 1];
        y = slope;
        if (y < lag_slope[0]) y = lag_slope[0];
        if (y > lag_slope[lag_slopes - 1]) y = lag_slope[lag_slopes - 1];
        i = 0;
        while (i < lag_vins - 2 && lag_vin[i + 1] < x) i++;
        j = 0;
        while (j < lag_slopes - 2 && lag_slope[j + 1] < y) j++;
        if (lag_vins == 1 && lag_slopes == 1) return lag_value[s][0][0];
        if (lag_vins == 1)
            return blend($ln(y), $ln(lag_slope[j]), $ln(lag_slope[j + 1]),
                         lag_value[s][0][j], lag_value[s][0][j + 1]);
        low_slope = blend(x, lag_vin[i], lag_vin[i + 1], lag_value[s][i][j], lag_value[s][i + 1][j]);
        if (lag_slopes == 1) return low_slope;
        high_slope = blend(x, lag_vin[i], lag_vin[i + 1], lag_value[s][i][j + 1], lag_value[s][i + 1][j + 1]);
        return blend($ln(y), $ln(lag_slope[j]), $ln(lag_slope[j + 1]), low_slope, high_slope);
    endfunction

    function automatic real gaussian();
        return $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    // Tables
    function automatic int row_of(input real level);
        for (int k = 0; k < rows; k++)
            if (row_vin[k] == level) return k;
        row_vin[rows] = level;
        rows++;
        return rows - 1;
    endfunction

    function automatic void add_point(input int t, input real level, input real value);
        curve_level[t][curve_points[t]] = level;
        curve_value[t][curve_points[t]] = value;
        curve_points[t]++;
    endfunction

    task automatic read_tables(input string path);
        int    file, found, m, s, row, k;
        string key, mode_name, line;
        real   a, b, c, d;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "ramp_adc_model: cannot read %s", path);
        rows = 0;
        lag_vins = 0;
        lag_slopes = 0;
        noise_rms = -1.0;
        reset_rms = 0.0;
        start_level[0] = 1.0e9;
        start_level[1] = 1.0e9;
        for (m = 0; m < 2; m++) begin
            curve_points[CURRENT + m] = 0;
            curve_points[RAMP_NOISE + m] = 0;
            offset_points[m] = 0;
            for (s = 0; s < 2; s++)
                for (row = 0; row < MAX_ROWS; row++) capacitance_points[m][s][row] = 0;
        end

        while (!$feof(file)) begin
            found = $fscanf(file, "%s", key);
            if (found != 1) break;
            if (key.substr(0, 0) == "#") begin
                found = $fgets(line, file);
            end else if (key == "current") begin
                found = $fscanf(file, "%s %f %f", mode_name, a, b);
                m = mode_name == "test";
                add_point(CURRENT + m, a, b);
            end else if (key == "capacitance") begin
                found = $fscanf(file, "%s %f %f %f %f", mode_name, a, b, c, d);
                m = mode_name == "test";
                s = $rtoi(a);
                row = row_of(b);
                capacitance_level[m][s][row][capacitance_points[m][s][row]] = c;
                capacitance_value[m][s][row][capacitance_points[m][s][row]] = d;
                capacitance_points[m][s][row]++;
            end else if (key == "offset") begin
                found = $fscanf(file, "%f %f %f", a, b, c);
                s = $rtoi(a);
                offset_vin[s][offset_points[s]] = b;
                offset_value[s][offset_points[s]] = c;
                offset_points[s]++;
            end else if (key == "lag") begin
                found = $fscanf(file, "%f %f %f %f", a, b, c, d);
                s = $rtoi(a);
                row = -1;
                for (k = 0; k < lag_vins; k++) if (lag_vin[k] == b) row = k;
                if (row < 0) begin
                    lag_vin[lag_vins] = b;
                    row = lag_vins;
                    lag_vins++;
                end
                k = -1;
                for (int j = 0; j < lag_slopes; j++) if (lag_slope[j] == c) k = j;
                if (k < 0) begin
                    lag_slope[lag_slopes] = c;
                    k = lag_slopes;
                    lag_slopes++;
                end
                lag_value[s][row][k] = d * 1.0e9;
            end else if (key == "noise") begin
                found = $fscanf(file, "%f", noise_rms);
            end else if (key == "reset_noise") begin
                found = $fscanf(file, "%f", reset_rms);
            end else if (key == "ramp_noise") begin
                found = $fscanf(file, "%s %f %f", mode_name, a, b);
                m = mode_name == "test";
                add_point(RAMP_NOISE + m, a, b);
            end else if (key == "start") begin
                found = $fscanf(file, "%s %f", mode_name, a);
                start_level[mode_name == "test"] = a;
            end else begin
                $fatal(1, "ramp_adc_model: unknown table entry %s", key);
            end
            if (found < 1) $fatal(1, "ramp_adc_model: garbled table entry %s", key);
        end
        $fclose(file);

        if (curve_points[CURRENT] < 2 || curve_points[CURRENT + 1] < 2 || rows < 1 || offset_points[0] < 1
            || offset_points[1] < 1 || lag_vins < 1 || lag_slopes < 1 || noise_rms < 0.0
            || start_level[0] > 1.0e8 || start_level[1] > 1.0e8)
            $fatal(1, "ramp_adc_model: %s lacks a table", path);
        for (m = 0; m < 2; m++)
            for (s = 0; s < 2; s++)
                for (row = 0; row < rows; row++)
                    if (capacitance_points[m][s][row] < 1)
                        $fatal(1, "ramp_adc_model: no capacitance row at %g V", row_vin[row]);
    endtask

    // t(V) = integral of C(V) / I(V) dV, trapezoidal on the grid
    task automatic integrate_arrival;
        real level, rate, last_rate;
        for (int m = 0; m < 2; m++)
            for (int s = 0; s < 2; s++)
                for (int row = 0; row < rows; row++) begin
                    arrival[m][s][row][0] = 0.0;
                    last_rate = ramp_capacitance(m, s, row, GRID_LOW) / ramp_current(m, GRID_LOW);
                    for (int k = 1; k < GRID_POINTS; k++) begin
                        level = GRID_LOW + k * GRID_STEP;
                        rate = ramp_capacitance(m, s, row, level) / ramp_current(m, level);
                        arrival[m][s][row][k] = arrival[m][s][row][k-1]
                                                + 0.5 * (rate + last_rate) * GRID_STEP * 1.0e9;
                        last_rate = rate;
                    end
                end
    endtask

    initial begin
        string path;
        if (!$value$plusargs("tables=%s", path))
            $fatal(1, "ramp_adc_model: give the tables as +tables=FILE");
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        noiseless = $test$plusargs("noiseless");
        read_tables(path);
        integrate_arrival();
    end

    // Comparator decision on a level that RAMP holds
    function automatic logic above_threshold(input real level);
        return level > vin + comparator_offset(state, vin) + noise_sample;
    endfunction

    initial begin
        ramp_level = 0.0;
        noise_sample = 0.0;
        ramp_draw = 0.0;
        ramp_above = 1'b0;
    end

    // Reset to VSSA
    always @(posedge ramp_rst) begin
        disable charge;
        ramp_level = 0.0;
        ramp_above = above_threshold(ramp_level);
    end

    always @(swap) ramp_above = above_threshold(ramp_level);

    // The bottom plate returns to VSSA, so RAMP drops to the start level. One noise
    // sample serves the whole half, and the ramp's draw the whole conversion.
    always @(negedge ped_en) begin
        if (!ramp_rst) begin
            if (!swap) ramp_draw = gaussian();
            noise_sample = $sqrt(noise_rms ** 2 + reset_rms ** 2) * gaussian()
                           + ramp_noise(mode, vin) * ramp_draw;
            if (noiseless) noise_sample = 0.0;
            ramp_level = start_level[mode];
            ramp_above = above_threshold(ramp_level);
        end
    end

    // Charge from the start level to the trip, then the lag
    always @(posedge ramp_en) begin : charge
        real threshold, scale, slope, delay;
        threshold = vin + comparator_offset(state, vin) + noise_sample;
        scale = VREF_TABLES / vref;
        if (!ramp_above && threshold < GRID_LOW + (GRID_POINTS - 1) * GRID_STEP) begin
            slope = ramp_current(mode, threshold)
                    / ramp_capacitance(mode, state, row_below(vin), threshold) / scale;
            delay = ramp_time(mode, state, vin, ramp_level, threshold) * scale
                    + comparator_lag(state, vin, slope);
            #(delay);
            ramp_level = threshold;
            ramp_above = 1'b1;
        end
    end

endmodule
