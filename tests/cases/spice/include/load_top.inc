* far-end load, held in a nested file
.include nested/load.inc
