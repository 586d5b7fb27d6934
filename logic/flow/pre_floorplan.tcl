# ABC's buffers out before the core is sized
remove_buffers
