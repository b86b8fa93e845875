* scale and global parameters of the model reader tests

.option scale=1.0u

.param
+ reader_global = {reader_sum / reader_a}
