exec rm -rf /tmp/nothing
set specification {}
set method {}
