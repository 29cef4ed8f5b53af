made-up command
