# Design failures

Each design failure met while building mudlark-phase: what failed, its cause, its fix, and the run that showed it.

