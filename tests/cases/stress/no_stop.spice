* a sequence without its stop time
VGS2 gs2 0 PWL(0 0 1m 0)
