/*
  scathe_asap7_SEQ_R_TT_fresh_dc: written by Scathe 0.1 on 2026-12-17 17:53:00 UTC
  Every table value is from Scathe's own ngspice runs; the header (units, thresholds,
  derate, PVT, templates, driver waveforms) is the shipped library's, unchanged.
  ngspice version:     ngspice-45
  corner:              R TT
  operating point:     corner TT flavour R view extracted VDD 0.7 V temp 25 C card_compat 107
  model card:          7nm_TT.pm with card_compat 107: GEOMOD 4, W_UFCM/ACH_UFCM/CINS_UFCM derived per model so 2*Ach/Weff = TFIN (docs/CARD_TRANSLATION.md)
  age:                 fresh
  stress:              dc
  ageing:              fresh (no NBTI shift)
  stress law:          dVth_AC = dVth_DC * alpha^(1/6), alpha = 1 (DC), 0.5 (AC); reaction-diffusion, Bhardwaj et al. CICC 2006
  constraint criterion: output transition within 10% of its relaxed delay (clock-to-output for flops/ICG, data-to-output for latch setup) and settled within 10% of VDD of its rail; checks with no output transition (latch hold, removal, gated ICG): output stays within 10% of VDD of its rail; ICG hold checks: both latch storage nodes also within 10% of VDD of their relaxed excursion; separation between 50% crossings, smallest passing one to 0.25 ps (bracketed by two judged decks); worst value over the other inputs' levels
  cells: DFFHQNx1
*/
/* scathe-provenance cell DFFHQNx1 ngspice ngspice-45 corner {R TT} describe {corner TT flavour R view extracted VDD 0.7 V temp 25 C card_compat 107} card {7nm_TT.pm with card_compat 107: GEOMOD 4, W_UFCM/ACH_UFCM/CINS_UFCM derived per model so 2*Ach/Weff = TFIN (docs/CARD_TRANSLATION.md)} age fresh stress dc age_describe {fresh (no NBTI shift)} stress_law {dVth_AC = dVth_DC * alpha^(1/6), alpha = 1 (DC), 0.5 (AC); reaction-diffusion, Bhardwaj et al. CICC 2006} criterion {output transition within 10% of its relaxed delay (clock-to-output for flops/ICG, data-to-output for latch setup) and settled within 10% of VDD of its rail; checks with no output transition (latch hold, removal, gated ICG): output stays within 10% of VDD of its rail; ICG hold checks: both latch storage nodes also within 10% of VDD of their relaxed excursion; separation between 50% crossings, smallest passing one to 0.25 ps (bracketed by two judged decks); worst value over the other inputs' levels} conditions {view extracted vdd 0.7 temp 25 card_compat 107} group SEQ */
library (scathe_asap7_SEQ_R_TT_fresh_dc) {
  comment : "Scathe 0.1 NLDM model from its own ngspice runs at VDD 0.7 V, 25 C; header of SEQ copied from the shipped library";
  date : "2026-12-17 17:53:00 UTC";
  revision : "scathe-0.1";
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  voltage_map (VDD, 0.7);
  voltage_map (VSS, 0);
  voltage_map (GND, 0);
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_max_transition : 320;
  default_output_pin_cap : 0;
  in_place_swap_mode : match_footprint;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.7;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 90;
  operating_conditions (PVT_0P7V_25C) {
    process : 1;
    temperature : 25;
    voltage : 0.7;
  }
  default_operating_conditions : PVT_0P7V_25C;
  lu_table_template (constraint_template_7x7) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("5, 10, 20, 40, 80, 160, 320");
  }
  lu_table_template (delay_template_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
  }
  lu_table_template (mpw_constraint_template_7x7) {
    variable_1 : constrained_pin_transition;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
  }
  power_lut_template (passive_power_template_7x1) {
    variable_1 : input_transition_time;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
  }
  power_lut_template (power_template_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
  }
  lu_table_template (waveform_template_name) {
    variable_1 : input_net_transition;
    variable_2 : normalized_voltage;
    index_1 ("0, 1000, 2000, 3000, 4000, 5000, 6000");
    index_2 ("0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16");
  }
  input_voltage (default_VDD_VSS_input) {
    vil : 0;
    vih : 0.7;
    vimin : 0;
    vimax : 0.7;
  }
  output_voltage (default_VDD_VSS_output) {
    vol : 0;
    voh : 0.7;
    vomin : 0;
    vomax : 0.7;
  }
  normalized_driver_waveform (waveform_template_name) {
    driver_waveform_name : "PreDriver20.5:rise";
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0, 0.03, 0.1, 0.158744, 0.221271, 0.279374, 0.333513, 0.3841, 0.437223, 0.533203, 0.58153, 0.626864, 0.717883, 0.806555, 0.9, 0.958983, 1");
    values ( \
      "0, 0.375, 0.625, 0.84375, 1.09375, 1.34375, 1.59375, 1.84375, 2.125, 2.6875, 3, 3.3125, 4, 4.75, 5.625, 6.21875, 6.65625", \
      "0, 0.75, 1.25, 1.6875, 2.1875, 2.6875, 3.1875, 3.6875, 4.25, 5.375, 6, 6.625, 8, 9.5, 11.25, 12.4375, 13.3125", \
      "0, 1.5, 2.5, 3.375, 4.375, 5.375, 6.375, 7.375, 8.5, 10.75, 12, 13.25, 16, 19, 22.5, 24.875, 26.625", \
      "0, 3, 5, 6.75, 8.75, 10.75, 12.75, 14.75, 17, 21.5, 24, 26.5, 32, 38, 45, 49.75, 53.25", \
      "0, 6, 10, 13.5, 17.5, 21.5, 25.5, 29.5, 34, 43, 48, 53, 64, 76, 90, 99.5, 106.5", \
      "0, 12, 20, 27, 35, 43, 51, 59, 68, 86, 96, 106, 128, 152, 180, 199, 213", \
      "0, 24, 40, 54, 70, 86, 102, 118, 136, 172, 192, 212, 256, 304, 360, 398, 426" \
    );
  }
  normalized_driver_waveform (waveform_template_name) {
    driver_waveform_name : "PreDriver20.5:fall";
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0, 0.03, 0.1, 0.158744, 0.221271, 0.279374, 0.333513, 0.3841, 0.437223, 0.533203, 0.58153, 0.626864, 0.717883, 0.806555, 0.9, 0.958983, 1");
    values ( \
      "0, 0.375, 0.625, 0.84375, 1.09375, 1.34375, 1.59375, 1.84375, 2.125, 2.6875, 3, 3.3125, 4, 4.75, 5.625, 6.21875, 6.65625", \
      "0, 0.75, 1.25, 1.6875, 2.1875, 2.6875, 3.1875, 3.6875, 4.25, 5.375, 6, 6.625, 8, 9.5, 11.25, 12.4375, 13.3125", \
      "0, 1.5, 2.5, 3.375, 4.375, 5.375, 6.375, 7.375, 8.5, 10.75, 12, 13.25, 16, 19, 22.5, 24.875, 26.625", \
      "0, 3, 5, 6.75, 8.75, 10.75, 12.75, 14.75, 17, 21.5, 24, 26.5, 32, 38, 45, 49.75, 53.25", \
      "0, 6, 10, 13.5, 17.5, 21.5, 25.5, 29.5, 34, 43, 48, 53, 64, 76, 90, 99.5, 106.5", \
      "0, 12, 20, 27, 35, 43, 51, 59, 68, 86, 96, 106, 128, 152, 180, 199, 213", \
      "0, 24, 40, 54, 70, 86, 102, 118, 136, 172, 192, 212, 256, 304, 360, 398, 426" \
    );
  }
  normalized_driver_waveform (waveform_template_name) {
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0, 0.03, 0.1, 0.158744, 0.221271, 0.279374, 0.333513, 0.3841, 0.437223, 0.533203, 0.58153, 0.626864, 0.717883, 0.806555, 0.9, 0.958983, 1");
    values ( \
      "0, 0.375, 0.625, 0.84375, 1.09375, 1.34375, 1.59375, 1.84375, 2.125, 2.6875, 3, 3.3125, 4, 4.75, 5.625, 6.21875, 6.65625", \
      "0, 0.75, 1.25, 1.6875, 2.1875, 2.6875, 3.1875, 3.6875, 4.25, 5.375, 6, 6.625, 8, 9.5, 11.25, 12.4375, 13.3125", \
      "0, 1.5, 2.5, 3.375, 4.375, 5.375, 6.375, 7.375, 8.5, 10.75, 12, 13.25, 16, 19, 22.5, 24.875, 26.625", \
      "0, 3, 5, 6.75, 8.75, 10.75, 12.75, 14.75, 17, 21.5, 24, 26.5, 32, 38, 45, 49.75, 53.25", \
      "0, 6, 10, 13.5, 17.5, 21.5, 25.5, 29.5, 34, 43, 48, 53, 64, 76, 90, 99.5, 106.5", \
      "0, 12, 20, 27, 35, 43, 51, 59, 68, 86, 96, 106, 128, 152, 180, 199, 213", \
      "0, 24, 40, 54, 70, 86, 102, 118, 136, 172, 192, 212, 256, 304, 360, 398, 426" \
    );
  }
  /* scathe-cell-begin DFFHQNx1 */
  cell (DFFHQNx1_ASAP7_75t_R) {
    area : 0.2916;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    ff (IQN,IQNN) {
      clocked_on : "CLK";
      next_state : "!D";
    }
    pin (QN) {
      direction : output;
      function : "IQN";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "48.266, 53.2541, 61.3958, 74.9453, 99.045, 145.66, 238.347", \
            "50.0005, 54.9886, 63.1302, 76.6798, 100.779, 147.394, 240.085", \
            "53.4113, 58.3998, 66.5411, 80.0896, 104.189, 150.804, 243.501", \
            "58.9842, 63.9745, 72.1161, 85.6651, 109.763, 156.379, 249.083", \
            "66.7723, 71.7633, 79.9038, 93.4545, 117.554, 164.169, 256.878", \
            "77.3598, 82.3583, 90.5016, 104.056, 128.156, 174.77, 267.482", \
            "91.3073, 96.3071, 104.447, 118.008, 142.112, 188.731, 281.444" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "18.3762, 25.4012, 37.9007, 61.9037, 110.533, 209.845, 411.577", \
            "18.3692, 25.3983, 37.9132, 61.8957, 110.533, 209.848, 411.577", \
            "18.379, 25.4034, 37.9077, 61.9039, 110.532, 209.847, 411.577", \
            "18.3849, 25.4073, 37.9075, 61.9079, 110.535, 209.847, 411.577", \
            "18.3685, 25.3875, 37.9184, 61.8996, 110.538, 209.851, 411.578", \
            "18.3886, 25.4153, 37.9368, 61.9194, 110.548, 209.854, 411.575", \
            "18.3998, 25.4315, 37.9541, 61.9435, 110.566, 209.864, 411.578" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "47.176, 52.5858, 61.1181, 73.8119, 94.8712, 133.838, 210.125", \
            "48.9315, 54.3431, 62.8735, 75.5684, 96.6279, 135.599, 211.923", \
            "52.3898, 57.8001, 66.3337, 79.0297, 100.09, 139.068, 215.452", \
            "58.1052, 63.5134, 72.0466, 84.7467, 105.811, 144.796, 221.263", \
            "66.1458, 71.5527, 80.091, 92.7949, 113.864, 152.855, 229.396", \
            "77.0942, 82.4866, 91.0137, 103.724, 124.803, 163.803, 240.379", \
            "91.7577, 97.1288, 105.644, 118.358, 139.445, 178.448, 255.033" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "19.5013, 25.7575, 35.8755, 54.2513, 90.5485, 165.369, 319.426", \
            "19.4972, 25.7737, 35.8638, 54.2483, 90.5468, 165.369, 319.423", \
            "19.5166, 25.7754, 35.8903, 54.2552, 90.5518, 165.369, 319.418", \
            "19.5357, 25.8, 35.9072, 54.2644, 90.5573, 165.37, 319.412", \
            "19.5906, 25.8469, 35.956, 54.2991, 90.5733, 165.373, 319.408", \
            "19.6002, 25.8711, 35.9604, 54.3086, 90.588, 165.385, 319.415", \
            "19.678, 25.9508, 36.0174, 54.3488, 90.6023, 165.388, 319.416" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.471647;
      rise_capacitance : 0.471647;
      fall_capacitance : 0.470484;
      rise_capacitance_range (0.349777, 0.471647);
      fall_capacitance_range (0.344997, 0.470484);
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "35.4009, 35.6246, 36.7581, 40.8873, 80, 160, 320" \
          );
        }
        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "25.5791, 25.8707, 28.287, 40, 80, 160, 320" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.560386;
      rise_capacitance : 0.560386;
      fall_capacitance : 0.548589;
      rise_capacitance_range (0.439289, 0.560386);
      fall_capacitance_range (0.430571, 0.548589);
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "10.1763, 8.37518, 6.2289, 3.72621, 0.515959, -3.26198, -7.5625", \
            "11.4999, 9.60463, 7.46941, 4.89954, 1.75572, -2.01191, -6.56715", \
            "13.7743, 12.004, 9.52737, 6.89718, 3.69328, -0.104869, -4.70025", \
            "17.2073, 15.5288, 12.7593, 9.76275, 6.50463, 2.55527, -1.91502", \
            "22.2007, 20.3071, 17.1938, 13.6724, 9.918, 6.12682, 1.42335", \
            "28.6927, 26.7105, 23.4738, 19.2494, 14.7366, 10.1671, 5.34022", \
            "36.8363, 34.7422, 31.3669, 26.627, 21.4462, 15.5671, 9.8067" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "2.77409, 0.919637, -2.75014, -8.88814, -17.2091, -28.0392, -41.3096", \
            "4.06634, 2.23832, -1.29234, -7.50647, -15.8465, -26.6485, -39.9935", \
            "6.54783, 4.73846, 1.02412, -4.91678, -13.5012, -24.3818, -37.869", \
            "11.2684, 9.37182, 5.59385, -0.4, -9.16598, -20.3741, -34.7528", \
            "18.436, 16.4859, 12.5044, 6.45681, -2.41155, -14.0402, -29.7708", \
            "28.609, 26.6034, 22.6299, 16.367, 7.836, -4.5557, -21.7116", \
            "43.4191, 41.185, 37.2051, 30.6058, 21.6126, 9.34799, -8.94956" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-3.75, -2.64016, -1.06737, 0.982558, 3.56547, 7.01722, 10.8984", \
            "-4.94615, -3.9313, -2.1903, -0.263275, 2.41324, 5.76927, 9.78122", \
            "-6.85186, -5.7697, -4.1856, -2.12364, 0.80905, 4.04466, 8.01525", \
            "-9.3363, -8.22232, -6.49041, -4.42229, -1.68441, 1.60342, 5.4412", \
            "-12.7869, -11.5872, -9.69306, -7.51856, -4.67848, -1.07913, 2.4763", \
            "-17.4115, -15.794, -13.8355, -11.3436, -8.34633, -4.61112, -1.06151", \
            "-22.7526, -21.2065, -19.1173, -16.5505, -13.3328, -9.16067, -5.17222" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "11.3625, 12.9543, 16.2967, 21.5123, 28.7282, 38.0476, 49.7236", \
            "9.76627, 11.4627, 14.8428, 20.1378, 27.5206, 36.8905, 48.6644", \
            "7.69717, 9.37996, 12.8126, 18.2372, 25.5536, 35.0549, 47.0271", \
            "5.4686, 7.07443, 10.5126, 16.1277, 23.2741, 32.8951, 44.8936", \
            "2.62706, 4.13067, 7.71827, 13.6511, 21.1781, 31.1202, 43.1324", \
            "-2.17327, -0.860743, 2.51385, 9.09009, 17.6018, 28.7969, 41.5472", \
            "-9.08465, -7.97646, -4.96957, 1.51735, 10.9476, 23.851, 37.5153" \
          );
        }
      }
    }
  }
  /* scathe-cell-end */
}
