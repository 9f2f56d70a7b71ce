* Stand-in for the kit's models file in the session's protocol tests. Its
* one section holds no devices, so a session over it starts at once.
.lib tt
.param standin=1
.endl tt
