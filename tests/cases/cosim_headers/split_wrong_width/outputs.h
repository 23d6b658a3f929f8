/* Generated code: do not edit. */
VL_DATA(,ring_ctrl,29,0)
VL_DATA(,clock_ctrl,16,0)
VL_DATA(,status,35,0)
