* names a file that is not there
.include nested/absent.inc
