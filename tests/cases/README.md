# Test cases

The unit tests write their synthetic inputs here, one folder a test, and
remove the folder again at the start of the next run. Nothing in the
folders is committed.
