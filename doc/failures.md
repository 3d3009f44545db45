# Design failures

Each entry records a failure met while designing, with its cause and the fix taken.

