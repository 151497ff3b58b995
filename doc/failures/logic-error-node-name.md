# A node named "error" failed a good run

The behavioural TDC first kept its edge error on a node called `error`. ngspice prints the initial transient solution in its log, one node a line, and the line for that node begins with the word "error". `pheasant.spice.run` treats any log line that begins with "error" as an ngspice error, so it rejected a run that had finished correctly.

We renamed the node `edge_error`. No node or vector in a deck should begin with "error", "fatal" or similar words while the log is read this way.
