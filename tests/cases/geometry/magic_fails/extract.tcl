puts stderr "extraction stopped on purpose"
exit 2
