# Wire on each layer after global routing, to compare with the detailed router's own figures.
report_wire_length -summary
