.param  mult = 1.0
+ body_pelgrom = 0.03552
+ head_pelgrom = 0.0761
