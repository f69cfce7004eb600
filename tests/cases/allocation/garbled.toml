allowed_mv = 5.41
[gains
buffer_a = 0.618
