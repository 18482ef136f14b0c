# Noise estimate of the sense amplifier

The noise bench was run at the five corners of the lock on the tree of commit 82951f2 with

    signoff sim signoff/howlatch.toml noise --corner tt_1p20V_27C,ss_1p08V_105C,ff_1p32V_m40C,sf_1p08V_m40C,fs_1p32V_105C -j 2

Every figure is an estimate from .noise on the schematic of the sense amplifier (cells/sense_amp.spice), with the window taken from the schematic of the sense timer. The method is described in the README under Noise estimate. The noise is input-referred and RMS at the data lines, without mismatch.

| Figure | tt_1p20V_27C | ss_1p08V_105C | ff_1p32V_m40C | sf_1p08V_m40C | fs_1p32V_105C |
|---|---|---|---|---|---|
| noise_uv | 395.5 | 457.4 | 325.3 | 322.1 | 478.3 |
| first_stage_noise_uv | 337.7 | 401.1 | 262.5 | 266.1 | 418.8 |
| reset_noise_uv | 206.0 | 219.7 | 192.1 | 181.6 | 231.1 |
| noise_density_nv at 1 GHz | 12.69 | 19.45 | 7.79 | 10.34 | 15.84 |
| below_1mhz_noise_uv | 123.0 | 145.1 | 97.7 | 93.8 | 159.5 |
| window_ps | 861.6 | 1462.5 | 542.8 | 908.8 | 890.9 |
| noise_bandwidth_mhz | 580 | 342 | 921 | 550 | 561 |
| di_balance_v | 0.2538 | 0.2274 | 0.3090 | 0.2224 | 0.3091 |
| gain_dc | 9.13 | 7.10 | 4.81 | 11.36 | 4.41 |
| gate_bias_v | 0.6606 | 0.6170 | 0.6851 | 0.6729 | 0.6540 |
| coupling_ratio | 0.8966 | 0.9028 | 0.8885 | 0.8961 | 0.8967 |
| coupling_ff | 217.9 | 239.6 | 196.3 | 217.9 | 218.0 |
| gate_capacitance_ff | 243.1 | 265.4 | 220.9 | 243.1 | 243.1 |
| gate_access_v | 0.6101 | 0.5678 | 0.6305 | 0.6257 | 0.5969 |
| first_stage_noise_access_gates_uv | 286.8 | 343.4 | 239.0 | 224.4 | 367.3 |
| input_pair_share | 0.478 | 0.466 | 0.475 | 0.499 | 0.438 |
| load_pmos_share | 0.521 | 0.533 | 0.521 | 0.501 | 0.547 |
| load_nmos_share | 0.0007 | 0.0013 | 0.0017 | 0.00001 | 0.0132 |
| cpu_s | 4.15 | 4.33 | 7.24 | 5.19 | 4.22 |

At tt_1p20V_27C the largest generators of the first stage's window integral, for each device of a pair, are the channel noise of the input device (0.206), the channel noise of the PMOS load (0.151), the flicker noise of the PMOS load (0.077), the induced gate noise of the PMOS load (0.032), the flicker noise of the input device (0.017) and the induced gate noise of the input device (0.016). The tail's noise is common to di and dib and cancels in the differential output, and the second stage, held in reset by saeb, adds less than 0.001.

The coupling ratio measured here is 0.89 to 0.90, below the 0.96 given beside the coupling capacitors in the schematic, because the clamps, the gate equalizers and the input device load each gate with about 25 fF besides the 218 fF capacitor. The gates follow the data lines down from the bias, so once the lines have fallen 50 mV they sit about 50 mV below gate_bias_v. The first stage there gives the lower first_stage_noise_access_gates_uv, and the main figures keep the gates at the bias level.

The integral starts at 1 Hz, and every decade below 1 MHz adds about the same flicker noise, so a lower starting frequency raises below_1mhz_noise_uv slowly. The reset noise of the data lines themselves and the noise of the bitcell and column select are not included.
