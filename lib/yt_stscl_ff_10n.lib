/* ============================================================================
 * yt_stscl_ff_10n.lib  Liberty of the yt cells at corner ff_10n
 * ============================================================================
 *
 * Written by char/liberty.tcl from the specification's corners, the LEF
 * outlines and the Verilog models; do not edit. The corner is the kit's
 * ff MOS models at VDD 0.40 V and 25 C, with a tail current of
 * 10 nA per gate.
 *
 * The file holds areas, pins and functions only. Delay, transition, pin
 * capacitance and static power come from the characteriser's ngspice runs,
 * which are not written yet. The bias tracks VBN and VBP carry no logic
 * signal and no supply, and are left out; a row's yt_bias drives them.
 */

library (yt_stscl_ff_10n) {
    technology (cmos);
    delay_model             : table_lookup;

    /* Units */
    time_unit               : "1ns";
    voltage_unit            : "1V";
    current_unit            : "1nA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit      : "1pW";
    capacitive_load_unit (1, ff);

    /* Conditions of the corner */
    nom_voltage             : 0.4;
    nom_temperature         : 25;
    operating_conditions (ff_10n) {
        voltage     : 0.4;
        temperature : 25;
    }
    default_operating_conditions : ff_10n;
    voltage_map (VDD, 0.4);
    voltage_map (VSS, 0);

    cell (yt_buf_x1) {
        area : 101.6064;
        pg_pin (VDD) {
            pg_type      : primary_power;
            voltage_name : VDD;
        }
        pg_pin (VSS) {
            pg_type      : primary_ground;
            voltage_name : VSS;
        }
        pin (A) {
            direction          : input;
            related_power_pin  : VDD;
            related_ground_pin : VSS;
        }
        pin (A_N) {
            direction          : input;
            related_power_pin  : VDD;
            related_ground_pin : VSS;
        }
        pin (Y) {
            direction          : output;
            function           : "A";
            related_power_pin  : VDD;
            related_ground_pin : VSS;
        }
        pin (Y_N) {
            direction          : output;
            function           : "!A";
            related_power_pin  : VDD;
            related_ground_pin : VSS;
        }
    }

    cell (yt_maj3_x1) {
        area : 293.9328;
        pg_pin (VDD) {
            pg_type      : primary_power;
            voltage_name : VDD;
        }
        pg_pin (VSS) {
            pg_type      : primary_ground;
            voltage_name : VSS;
        }
        pin (A) {
            direction          : input;
            related_power_pin  : VDD;
            related_ground_pin : VSS;
        }
        pin (A_N) {
            direction          : input;
            related_power_pin  : VDD;
            related_ground_pin : VSS;
        }
        pin (B) {
            direction          : input;
            related_power_pin  : VDD;
            related_ground_pin : VSS;
        }
        pin (B_N) {
            direction          : input;
            related_power_pin  : VDD;
            related_ground_pin : VSS;
        }
        pin (C) {
            direction          : input;
            related_power_pin  : VDD;
            related_ground_pin : VSS;
        }
        pin (C_N) {
            direction          : input;
            related_power_pin  : VDD;
            related_ground_pin : VSS;
        }
        pin (Y) {
            direction          : output;
            function           : "(A & B) | (A & C) | (B & C)";
            related_power_pin  : VDD;
            related_ground_pin : VSS;
        }
        pin (Y_N) {
            direction          : output;
            function           : "!((A & B) | (A & C) | (B & C))";
            related_power_pin  : VDD;
            related_ground_pin : VSS;
        }
    }
}
