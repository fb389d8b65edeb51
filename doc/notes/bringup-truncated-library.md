# Bring-up: a truncated library crashed the host

## What failed

Loading a copy of build/driver/libcuylo_bringup.so cut to a third of its length ended the Python process with SIGBUS (exit status -7) and no message, where the bring-up command must stop with a clear error.

## Cause

dlopen maps the segments that the program headers describe without checking that the file is long enough. The first access to a page past the end of the file raises SIGBUS inside the loader.

## Fix

Before dlopen, the host reads the ELF header and checks that the program headers, the section headers and every loadable and dynamic segment lie inside the file (`check_elf` in driver/host.py). A truncated copy now stops with "is truncated" and exit status 2. tests/test_bringup.py cuts the library at a third, two thirds and 99.9 % of its length.
