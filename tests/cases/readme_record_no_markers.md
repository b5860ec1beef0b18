Typed-in README excerpt for tests: a run record without its markers.

| item | value |
|---|---|
| run | clean-clone .ci/run of commit c30be37 |
