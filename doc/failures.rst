Design failures
===============

Each entry is a failure met while building the design, with its cause and the fix that was
taken. The run that showed it is named with it.

