/* Generated code: do not edit. */
VL_DATA(,ring_ctrl,29,0)
VL_DATA(,clock_ctrl,16,0)
VL_DATA(,status,31,0)
VL_DATA(,lines_top,21,0)
VL_DATA(,lines_middle,22,0)
VL_DATA(,lines_binary,31,0)
