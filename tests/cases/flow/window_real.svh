// a stated window, written here
localparam int PW_FRAMES      = 8;       // own-address frames
localparam int PW_IDLE_KIND   = 0;
localparam int PW_IDLE_BEFORE = 16;      // 2 us
localparam int PW_IDLE_AFTER  = 24;      // 3 us
localparam real PW_FRAME_NS   = 19000.0;
localparam int PW_PERIOD_NS   = 24000;
