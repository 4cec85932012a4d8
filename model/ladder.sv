`timescale 1ps / 1fs

// the ladder's taps as a list of volts, tap 1 first, from the ladder's own dc simulation;
// the list is a string because Icarus takes no array parameters
module ladder #(
  parameter int    TAP_COUNT = 15,
  parameter TAPS = "0"
) (
  output real tap [1:TAP_COUNT]
);
  initial begin
    string rest;
    int    position;
    real   value;

    rest = TAPS;
    for (int k = 1; k <= TAP_COUNT; k++) begin
      if ($sscanf(rest, "%f", value) != 1)
        $fatal(1, "ladder: tap %0d missing from TAPS \"%s\"", k, TAPS);
      tap[k] = value;
      position = 0;
      while (position < rest.len() && rest[position] == " ")
        position++;
      while (position < rest.len() && rest[position] != " ")
        position++;
      rest = rest.substr(position, rest.len() - 1);
    end
    if ($sscanf(rest, "%f", value) == 1)
      $fatal(1, "ladder: TAPS holds more than %0d taps", TAP_COUNT);
  end
endmodule
