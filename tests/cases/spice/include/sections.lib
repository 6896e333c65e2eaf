* far-end loads by section
.lib small
.include nested/load.inc
.endl small

.lib large
.include load_large.inc
.endl large
