.param frames = 64
.end
