// pw_corr_window: the flow's power window, stated once
// The corr bench sends it (tb/pw_corr_tb.sv); the flow bench checks its VCD against it.
localparam int PW_FRAMES      = 64;      // own-address frames, no other kind
localparam int PW_IDLE_KIND   = 2;       // idle: seeded random samples (comparator chatter)
localparam int PW_IDLE_BEFORE = 40;      // idle samples before each frame, 5 us
localparam int PW_IDLE_AFTER  = 24;      // idle samples after, 3 us: the wake
localparam int PW_FRAME_NS    = 19000;   // preamble 2 us, 16 bits, a bit time off
localparam int PW_PERIOD_NS   = 27000;   // a frame and its idle: 8 us idle between frames
