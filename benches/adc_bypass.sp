vismash whole converter in bypass, -18 dBFS 625 kHz sine
* start_phase: median short-record phase of the ideal single loop (vismash/stimulus.py)
* noise_sigma: 182 uV in band (int1_noise at tt), white over fs/2, split between the two inputs
.param level_dbfs=-18 start_phase=4.85965 noise_sigma=364e-6 bypass_level={vdd}
.param warmup=12 record=256
.include $ROOT/benches/adc_run.inc
.end
