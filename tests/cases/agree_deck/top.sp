* agree test deck (tests/test_agree.py): a top deck that includes a file below it
.param accel_g = 2
.include sub/part.sp
.end
