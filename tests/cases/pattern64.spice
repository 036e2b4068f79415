* ==============================================================================
* pattern64.spice -- 64-symbol decode pattern
* ==============================================================================
* The first 64 bits of PRBS7 (x^7 + x^6 + 1, all-ones start), in order:
* 0000001000001100001010001111001000101100111010100111110100001110
* Symbol k is bit k of pat_word for k < 32, and bit k - 32 of pat_word_hi.
.param pat_len     = 64
.param pat_word    = 1326723136
.param pat_word_hi = 1891522356
.param pat_fill    = 0
