# Attempts (test case for the unmet-list gate: spec::attempts_recorded)

## a sfdr

### Attempt 1
Wider switch.

### Attempt 2
Higher supply.

## a settling

### Attempt 1
Larger tail.

### Attempt 2
Smaller hold capacitor.

### Attempt 3
Two followers more.
