/* Generated code: do not edit. */
VL_DATA(,din,28,0)
