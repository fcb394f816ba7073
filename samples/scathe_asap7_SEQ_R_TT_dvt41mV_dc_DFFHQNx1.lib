/*
  scathe_asap7_SEQ_R_TT_dvt41mV_dc: written by Scathe 0.1 on 2026-12-17 17:53:00 UTC
  Every table value is from Scathe's own ngspice runs; the header (units, thresholds,
  derate, PVT, templates, driver waveforms) is the shipped library's, unchanged.
  ngspice version:     ngspice-45
  corner:              R TT
  operating point:     corner TT flavour R view extracted VDD 0.7 V temp 25 C card_compat 107
  model card:          7nm_TT.pm with card_compat 107: GEOMOD 4, W_UFCM/ACH_UFCM/CINS_UFCM derived per model so 2*Ach/Weff = TFIN (docs/CARD_TRANSLATION.md)
  age:                 dvt41mV
  stress:              dc
  ageing:              NBTI dVth: DC-equivalent shift 41.0 mV, DC stress (ratio 1), law dVth_AC = dVth_DC * alpha^(1/6) (reaction-diffusion, Bhardwaj et al. CICC 2006), applied 41.00 mV on p-devices via DELVTRAND
  stress law:          dVth_AC = dVth_DC * alpha^(1/6), alpha = 1 (DC), 0.5 (AC); reaction-diffusion, Bhardwaj et al. CICC 2006
  constraint criterion: output transition within 10% of its relaxed delay (clock-to-output for flops/ICG, data-to-output for latch setup) and settled within 10% of VDD of its rail; checks with no output transition (latch hold, removal, gated ICG): output stays within 10% of VDD of its rail; ICG hold checks: both latch storage nodes also within 10% of VDD of their relaxed excursion; separation between 50% crossings, smallest passing one to 0.25 ps (bracketed by two judged decks); worst value over the other inputs' levels
  cells: DFFHQNx1
*/
/* scathe-provenance cell DFFHQNx1 ngspice ngspice-45 corner {R TT} describe {corner TT flavour R view extracted VDD 0.7 V temp 25 C card_compat 107} card {7nm_TT.pm with card_compat 107: GEOMOD 4, W_UFCM/ACH_UFCM/CINS_UFCM derived per model so 2*Ach/Weff = TFIN (docs/CARD_TRANSLATION.md)} age dvt41mV stress dc age_describe {NBTI dVth: DC-equivalent shift 41.0 mV, DC stress (ratio 1), law dVth_AC = dVth_DC * alpha^(1/6) (reaction-diffusion, Bhardwaj et al. CICC 2006), applied 41.00 mV on p-devices via DELVTRAND} stress_law {dVth_AC = dVth_DC * alpha^(1/6), alpha = 1 (DC), 0.5 (AC); reaction-diffusion, Bhardwaj et al. CICC 2006} criterion {output transition within 10% of its relaxed delay (clock-to-output for flops/ICG, data-to-output for latch setup) and settled within 10% of VDD of its rail; checks with no output transition (latch hold, removal, gated ICG): output stays within 10% of VDD of its rail; ICG hold checks: both latch storage nodes also within 10% of VDD of their relaxed excursion; separation between 50% crossings, smallest passing one to 0.25 ps (bracketed by two judged decks); worst value over the other inputs' levels} conditions {view extracted vdd 0.7 temp 25 card_compat 107} group SEQ */
library (scathe_asap7_SEQ_R_TT_dvt41mV_dc) {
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
            "53.3752, 58.9071, 68.0095, 83.2148, 110.521, 163.641, 269.339", \
            "55.1115, 60.6436, 69.7455, 84.9513, 112.256, 165.376, 271.079", \
            "58.5405, 64.0729, 73.1739, 88.3796, 115.685, 168.804, 274.513", \
            "64.1465, 69.68, 78.7812, 93.9867, 121.291, 174.41, 280.127", \
            "71.824, 77.3602, 86.4621, 101.669, 128.972, 182.091, 287.815", \
            "81.8328, 87.3743, 96.4771, 111.686, 138.989, 192.106, 297.832", \
            "93.8153, 99.3606, 108.462, 123.679, 150.984, 204.105, 309.831" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "19.7842, 27.6585, 41.6654, 68.6081, 123.218, 234.553, 461.085", \
            "19.7658, 27.6486, 41.6654, 68.6042, 123.216, 234.553, 461.17", \
            "19.7763, 27.6493, 41.6609, 68.6063, 123.219, 234.553, 460.468", \
            "19.7833, 27.6543, 41.6631, 68.6091, 123.221, 234.554, 460.51", \
            "19.7633, 27.6456, 41.6616, 68.6104, 123.222, 234.556, 460.51", \
            "19.7902, 27.6804, 41.6746, 68.6209, 123.227, 234.556, 460.507", \
            "19.8036, 27.6841, 41.7031, 68.6349, 123.242, 234.565, 460.51" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "51.0549, 56.8523, 65.7926, 78.8188, 100.142, 139.228, 215.236", \
            "52.819, 58.6168, 67.5573, 80.5831, 101.907, 141.004, 217.083", \
            "56.3094, 62.108, 71.0497, 84.0767, 105.402, 144.512, 220.712", \
            "62.0773, 67.8756, 76.8193, 89.8497, 111.178, 150.303, 226.669", \
            "70.074, 75.8747, 84.8193, 97.8551, 119.186, 158.319, 234.842", \
            "80.4846, 86.2716, 95.2147, 108.26, 129.601, 168.744, 245.341", \
            "93.2547, 99.0241, 107.958, 121.004, 142.353, 181.498, 258.109" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "20.9339, 27.3741, 37.5231, 55.8082, 91.8209, 166.277, 320.017", \
            "20.9486, 27.3738, 37.5248, 55.8148, 91.8259, 166.274, 320.008", \
            "20.9449, 27.3815, 37.5367, 55.8258, 91.8285, 166.27, 319.995", \
            "20.9843, 27.4156, 37.5565, 55.8406, 91.8363, 166.268, 319.979", \
            "21.0372, 27.4729, 37.606, 55.8639, 91.8412, 166.27, 319.964", \
            "21.0705, 27.4987, 37.6378, 55.8846, 91.8671, 166.285, 319.968", \
            "21.1264, 27.5505, 37.6643, 55.9118, 91.8748, 166.284, 319.969" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.466941;
      rise_capacitance : 0.466941;
      fall_capacitance : 0.466729;
      rise_capacitance_range (0.344624, 0.466941);
      fall_capacitance_range (0.335923, 0.466729);
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "38.519, 38.435, 39.1521, 42.2183, 80, 160, 320" \
          );
        }
        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "28.2294, 28.8465, 31.6018, 41.331, 80, 160, 320" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.550066;
      rise_capacitance : 0.550066;
      fall_capacitance : 0.538006;
      rise_capacitance_range (0.429927, 0.550066);
      fall_capacitance_range (0.419886, 0.538006);
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "10.9499, 9.2461, 6.94143, 4.15959, 1.10136, -1.57693, -3.375", \
            "12.3129, 10.5055, 8.20962, 5.43263, 2.52748, -0.450571, -2.17765", \
            "14.588, 12.7629, 10.28, 7.50036, 4.36945, 1.50489, -0.303979", \
            "18.1061, 16.295, 13.5337, 10.4143, 7.28116, 4.22056, 2.56634", \
            "22.8218, 20.8293, 17.7844, 14.2463, 10.7771, 7.77596, 5.6541", \
            "28.5142, 26.6703, 23.2872, 18.9541, 14.6498, 11.0541, 8.9109", \
            "34.1241, 32.0612, 28.4812, 23.4528, 18.2845, 13.3876, 10.5835" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "2.86706, 1.26441, -2.08147, -8.27868, -16.436, -26.6058, -38.122", \
            "4.56728, 2.7453, -0.609679, -6.51749, -14.5957, -24.9078, -36.302", \
            "7.51703, 5.70755, 2.27145, -3.38866, -11.6165, -21.8497, -33.4453", \
            "13.7084, 11.8149, 8.12712, 2.31225, -5.95271, -16.6327, -28.7524", \
            "23.7791, 21.7579, 17.8645, 11.9571, 3.50946, -7.8545, -21.2166", \
            "38.7881, 36.8652, 32.9279, 26.5499, 17.8237, 6.51109, -8.35795", \
            "61.5549, 59.655, 55.7232, 49.0144, 40.5327, 28.8049, 13.3316" \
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
            "-3.75, -2.7805, -1.16738, 0.949466, 3.30205, 5.6366, 6.75", \
            "-5.07648, -4.05652, -2.27644, -0.206095, 2.18754, 4.46628, 5.58914", \
            "-6.99232, -5.912, -4.33272, -2.25903, 0.369888, 2.65835, 3.97665", \
            "-9.47028, -8.16379, -6.50775, -4.50216, -2.10731, 0.214853, 1.36193", \
            "-12.7796, -11.4779, -9.63082, -7.44733, -4.8393, -2.517, -1.3109", \
            "-16.3925, -14.9012, -12.792, -10.381, -7.47645, -4.82267, -3.74927", \
            "-18.6331, -17.0749, -14.8953, -12.2222, -9.27061, -6.23801, -4.56578" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "11.5322, 13.2997, 16.6745, 21.9047, 29.0237, 38.1396, 48.118", \
            "9.53035, 11.3666, 14.571, 19.9728, 27.4056, 36.3714, 46.5563", \
            "6.41085, 8.27051, 11.7628, 17.1378, 24.5136, 33.8366, 44.1759", \
            "2.65747, 4.28562, 7.74678, 13.3818, 20.7797, 29.9771, 40.3499", \
            "-3.25565, -1.67934, 1.53932, 7.73021, 15.5652, 25.2545, 36.1229", \
            "-12.4412, -11.1733, -8.06659, -1.57606, 7.09827, 18.5783, 29.8581", \
            "-26.756, -25.6406, -22.8694, -17.4253, -8.65171, 4.34031, 17.2009" \
          );
        }
      }
    }
  }
  /* scathe-cell-end */
}
