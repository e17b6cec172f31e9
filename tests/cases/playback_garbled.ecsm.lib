/* playback_garbled.ecsm.lib : ECSM file cut off inside a waveform */
library ("playback_case") {
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    cell ("sky130_fd_sc_hd__clkinv_2") {
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                rise_transition ("t") {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.01, 0.02, 0.05");
                    values ("0.10, 0.12, 0.18", "0.14, 0.17, 0.25");
                    ecsm_waveform ("rise_0_0") { index_1 ("0.1"); index_2 ("0.01"); index_3 ("0.05, 0.2, 0.5, 0.8, 0.95"); values ("0.03, 0.06, 0.1, 0.15, 0.19"); }
                    ecsm_waveform ("rise_0_1") { index_1 ("0.1"); index_2 ("0.02"); index_3 ("0.05, 0.2, 0.5, 0.8, 0.95"); values ("0.036, 0.072, 0.12, 0.18, 0.228"); }
                    ecsm_waveform ("rise_0_2") { index_1 ("0.1"); index_2 ("0.05"); index_3 ("0.05, 0.2, 0.5, 0.8, 0.95"); values ("0.054, 0.108, 0.18, 0.27, 0.342"); }
                    ecsm_waveform ("rise_1_0") { index_1 ("0.3"); index_2 ("0.01"); index_3 ("0.05, 0.2, 0.5, 0.8, 0.95"); values ("0.042, 0.084, 0.14, 0.21, 0.266"); }
                    ecsm_waveform ("rise_1_1") { index_1 ("0.3"); index_2 ("0
