* 200 fF far-end load
CL out 0 200f
