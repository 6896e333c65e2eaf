* 100 fF far-end load
CL out 0 100f
