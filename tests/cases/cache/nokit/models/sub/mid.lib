* middle level of the test kit
.inc 'leaf.mod'
.param mid_scale = 1
