proc fail {message} {
  global script_label
  puts stderr "$script_label: $message"
  exit 1
}

# Run a command with its report output captured. Any Warning line fails the
# run, because OpenSTA carries on after a warning with the data it warned
# about dropped.
proc captured {label script} {
  sta::redirect_string_begin
  set status [catch {uplevel #0 $script} message]
  set text [sta::redirect_string_end]
  if {$status} {
    fail "$label: $message"
  }
  if {[regexp -line {^Warning.*$} $text line]} {
    fail "$label: $line"
  }
  return $text
}
