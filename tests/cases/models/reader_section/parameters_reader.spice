* parameters of the model reader tests

.param
+ reader_a = 2.0   reader_b=3  reader_c =4
* a comment line inside a continued statement
+ reader_sum = {reader_a + reader_b * reader_c} ; trailing comment
+ reader_quoted = 'reader_a * 10'
.param reader_scaled = 1.5u $ dollar comment
.param reader_corner = {0.0+corner_factor*-5.5e-09} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,1.5e-09,1)
.param reader_loop_a = {reader_loop_b + 1}
.param reader_loop_b = {reader_loop_a * 2}
.param reader_lost = {reader_nowhere * 2}
.param reader_garbled = {reader_a +}
