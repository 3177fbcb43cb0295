* xor2 stand-in, read only for its name
