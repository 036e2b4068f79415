* ==============================================================================
* one_zero.spice -- a 1 then a 0 for the waveform plots
* ==============================================================================
* Sent in order: 1 0, after zeros from release
.param pat_len  = 2
.param pat_word = 1
.param pat_fill = 0
